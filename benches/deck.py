import importlib
import os
import re
import sys
from pathlib import Path

from benches import pool, trim

FIGURE = re.compile(r"^\s*[a-z_][a-z0-9_]* = \S+\s*$")


def main():
    name, priority = sys.argv[1], int(sys.argv[2])
    run = Path(os.environ["SIGNOFF_DIR"])
    title, _, body = (pool.ROOT / "benches" / f"{name}.sp").read_text().partition("\n")
    post = pool.ROOT / "benches" / f"{name}.py"
    module = importlib.import_module(f"benches.{name}") if post.is_file() else None

    # a deck with trim pins first searches the code, as the production test does
    if "$TRIM" in body:
        code, status = trim.searched_code(run, priority, module.FAILING)
        if code is None:
            return status
        body = body.replace("$TRIM", trim.pins(code))

    body = body.replace("$ROOT", str(pool.ROOT)).replace("$NAME", name)
    ok = pool.simulate(run, name, f"{title}\n{pool.header()}{body}", priority)

    # figures that the deck prints itself
    for line in (run / f"{name}.log").read_text(errors="replace").splitlines():
        if FIGURE.match(line):
            print(line.strip())
    if not ok:
        print(f"# {name}: the simulation failed ({name}.log)")
        return 1
    if module is not None:
        return module.main() or 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
