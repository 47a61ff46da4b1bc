"""`overrowlint charcompare REF NEW`: a regenerated char report against the committed one (report.py tolerances)."""
from .compare_cmd import add_report_arguments as add_arguments  # noqa: F401
from .compare_cmd import run_report as run  # noqa: F401
