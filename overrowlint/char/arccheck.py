"""`overrowlint arccheck LIB`: re-simulate one Liberty arc; within 5 % or 2 ps of its table value."""
from .compare_cmd import add_arc_arguments as add_arguments  # noqa: F401
from .compare_cmd import run_arc as run  # noqa: F401
