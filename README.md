# overrowlint

`orl12t`: a 12-track SKY130 standard-cell library of secure adiabatic (charge-recovery, dual-rail)
gates, and the kit that checks it. The template is described in [docs/template.md](docs/template.md).

On a fresh machine with the tools of the `chip` image ($PDK_ROOT, $FLOW_HOME, Magic, netgen, KLayout,
ngspice, OpenROAD, Icarus):

    make check    # sets up .venv, builds the library, runs the kit on orl12t
    make test     # sets up .venv and runs every test

Figures the project does not meet yet are listed in [UNMET.md](UNMET.md), and nowhere else.
