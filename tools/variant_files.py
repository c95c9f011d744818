"""Where a variant's parameter file lives, by name: the one search order of the Python tools (the Makefile's
VARIANT_FILE has the same order). variants/ holds what users run, variants/family/ the family members,
variants/compare/ the two-stage's comparison loads, tests/cases/variants/ the planted-fault inputs."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VARIANT_DIRS = ("variants", "variants/family", "variants/compare", "tests/cases/variants")


def find(name):
    """Path of the variant file called `name`, or None."""
    return next((p for p in (ROOT / d / f"{name}.toml" for d in VARIANT_DIRS) if p.exists()), None)
