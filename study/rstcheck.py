# reStructuredText checker

import io
import sys

import docutils.core

# Read the arguments
if len(sys.argv) != 2:
    print("usage: python3 study/rstcheck.py FILE", file=sys.stderr)
    sys.exit(2)
path = sys.argv[1]

# Read the text
try:
    with open(path, "rb") as source:
        text = source.read().decode("utf-8")
except FileNotFoundError:
    print(f"rstcheck: no file at {path}", file=sys.stderr)
    sys.exit(1)
except UnicodeDecodeError as problem:
    print(f"rstcheck: {path} is not UTF-8 text ({problem.reason} at byte {problem.start})", file=sys.stderr)
    sys.exit(1)

# Parse it, collecting every message of level WARNING and above
# docutils writes each message as FILE:LINE: (LEVEL/N) TEXT, so the stream is
# the report. halt_level 5 lets it go on past an error and list them all.
# Configuration files are ignored, because a docutils.conf could raise the
# report level and hide messages.
messages = io.StringIO()
docutils.core.publish_doctree(text, source_path=path, settings_overrides={
    "_disable_config": True,
    "report_level": 2,
    "halt_level": 5,
    "warning_stream": messages,
})

# Report
report = messages.getvalue().rstrip()
if report:
    print(report, file=sys.stderr)
    print(f"rstcheck: {path} has docutils messages of level WARNING or above", file=sys.stderr)
    sys.exit(1)
print(f"rstcheck: {path} parses without warnings")
