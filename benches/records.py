"""Whitespace-separated records of a bench's text output, for its post script."""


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
