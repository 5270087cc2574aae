# ------------------------------------------------------------------------------
# checks    the project's own checks of built cells
# ------------------------------------------------------------------------------

from .centroid import CheckError


def run_cells(names, check, title):
    """Print each cell's problems and verdict; True when any cell failed or could not be read."""
    failed = False
    for name in names:
        try:
            problems = check(name)
        except CheckError as error:
            print(f"{name}: ERROR {error}")
            failed = True
            continue
        for problem in problems:
            print(f"{name}: {problem}")
        print(f"{name}: {'FAIL' if problems else 'pass'}")
        failed |= bool(problems)
    print(f"{title} FAIL" if failed else f"{title} PASS")
    return failed
