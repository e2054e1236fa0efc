# ======================================================================
# post.py   figures from the files the benches write
# ======================================================================

import os
import sys

from atitune.halfsel import halfsel_figures
from atitune.leak import leak_figures
from atitune.readers import PostError
from atitune.retention import retention_figures
from atitune.snm import snm_figures
from atitune.wm import wm_figures

BENCHES = {"wm": wm_figures, "leak": leak_figures, "snm": snm_figures,
           "retention": retention_figures, "halfsel": halfsel_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m atitune.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except PostError as error:
        print(f"post {argv[0]}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
