import os
import sys

from .errors import MeasurementError
from .posts import BENCHES, analysis_seconds, emit


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m measurement {{{'|'.join(BENCHES)}}} (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
        emit("sim_s", analysis_seconds(folder))
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


sys.exit(main(sys.argv))
