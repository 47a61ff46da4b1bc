# ngspice characterisation decks

`overrowlint char` (overrowlint/char/bench.py) writes one deck per bench group into its scratch folder
(default build/char/run/<corner>/), one transient each, and runs them with one ngspice process per deck,
two processes side by side, one thread each:

- `<corner>_seq<f>MHz_<cell>.sp`: the sequence bench of one SAL cell at one frequency (a warm-up cycle, a
  de Bruijn sequence of the input vectors -- every (previous, next) pair, 16 for a 2-input cell --,
  repeated, a tail cycle). At tt (the energy corner) with a largest step of Q/500 (energy, Table I);
  elsewhere Q/100 (function and swing only).
- `tt_chain<f>MHz_<cell>.sp`: the chain bench of one cell: its inputs driven by salbuf stages on the
  phase before. (One transient per cell: the time steps of a transient are shared by its instances,
  so a cell's energy figures depend on its own netlist only.)
- `<corner>_delay.sp`: the delay/transition table points and the pin capacitance, every ramp.
- `<corner>_sweep<i>.sp`: the setup and hold sweeps of every input pair at quarter period RAMPS_NS[i].
- `.spiceinit`: a copy of `spiceinit` here (ngbehavior=hsa, ng_nomodcheck, num_threads=1).
- `../dut/<cell>.spice`: the DUT netlists in a canonical element order (Magic writes the elements of an
  extraction in a different order each run; the order changes the solver's arithmetic slightly).

One process per deck rather than `source`-ing decks into one session: a second deck sourced into a
running session costs about 24 s (the kit library is parsed again), a new process about 6 s.
Kit: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <tt|ss|ff>` (template.CORNERS).
