"""Whitespace-separated records of a bench's text output, for its post script."""

import os
import sys


def read_records(path, columns, error):
    """Yield (where, fields) for each line that is neither blank nor a # comment.

    A file that can't be read or a line with another number of fields raises error.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"cannot read {path}: {reason}") from None

    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != len(columns):
            raise error(f"{path}:{number}: expected '{' '.join(columns)}', got {len(fields)} fields")
        yield f"{path}:{number}", fields


def records_path(arguments, script, default_name):
    """The file a post script reads: its one argument, or default_name in $SIGNOFF_DIR.

    Prints the reason and returns None when neither is given.
    """
    if len(arguments) > 1:
        print(f"usage: {script}.py [{default_name}]", file=sys.stderr)
        return None
    if arguments:
        return arguments[0]
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], default_name)
    print(f"{script}: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
    return None
