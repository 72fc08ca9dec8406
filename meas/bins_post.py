# ---------------------------------------------------------------------------
# bins_post.py  devices rejected by the model parameter check
# ---------------------------------------------------------------------------
import os
import re
import sys

HEADER = re.compile(r"^Checking parameters for BSIM [\d.]+ model (\S+)")
ABORT_MODEL = re.compile(r"^model (\S+) of device instance (\S+)")


class LogError(Exception):
    pass


def count(lines):
    """Devices with a fatal parameter, and devices with warnings only.

    ngspice stops the analysis at the first device that fails the check, so
    a failing run counts one device, and zero is exact.
    """
    markers = set()
    fatal, warned = set(), set()
    current = None
    for line in lines:
        line = line.strip()
        if line in ("parameter check on", "parameter check off", "parameter check done"):
            markers.add(line)
        elif HEADER.match(line):
            current = HEADER.match(line).group(1)
        elif line.startswith("Fatal:"):
            if current is None:
                raise LogError(f"fatal message with no device: {line}")
            fatal.add(current)
        elif line.startswith("Warning:") and current is not None:
            warned.add(current)
        elif ABORT_MODEL.match(line):
            fatal.add(ABORT_MODEL.match(line).group(1))
    if "parameter check off" in markers:
        raise LogError("the parameter check was off")
    if markers != {"parameter check on", "parameter check done"}:
        raise LogError("the run did not pass through the check")
    return len(fatal), len(warned - fatal)


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as log:
            invalid, warned = count(log)
    except (OSError, LogError) as error:
        print(f"bins_post: {error}", file=sys.stderr)
        return 1
    print(f"invalid_devices = {invalid}")
    print(f"warned_devices = {warned}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
