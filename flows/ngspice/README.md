# ngspice characterisation decks

`overrowlint char` (overrowlint/char/bench.py) writes, per corner, into its scratch folder
(default build/char/run/<corner>/):

- `<corner>.sp`: the Liberty benches (delay/transition table points, setup and hold sweeps, pin
  capacitance), one DUT instance per point, all in ONE transient; its `.control` block then sources
- `<corner>_energy.sp`: the energy/function benches (10 and 100 MHz, all four input transitions twice),
  one transient with a 10 ps step limit (the energy noise floor is reported);
- `.spiceinit`: a copy of `spiceinit` here (ngbehavior=hsa, ng_nomodcheck, num_threads=1).

One ngspice session per corner; the corners run side by side, one thread each.
Kit: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <tt|ss>` (template.CORNERS).
