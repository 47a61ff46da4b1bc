"""overrowlint: the orl12t 12-track secure adiabatic library for SKY130 and its checking kit."""
__version__ = "0.1.0"
