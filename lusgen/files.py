"""Files of the build"""


def write_text(path, text):
    """Write text to path unless the file holds it already, so that its time tells make when it
    last changed. Returns True where the file was written."""
    try:
        with open(path) as handle:
            if handle.read() == text:
                return False
    except (OSError, UnicodeDecodeError):
        pass
    with open(path, "w") as handle:
        handle.write(text)
    return True
