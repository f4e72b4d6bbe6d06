# ==============================================================================
# markers.py    rewrites the typed-out lines between two markers
# ==============================================================================

def rewrite(path, begin, end, lines):
    """Replace the lines between the begin and end marker lines of path."""
    text = path.read_text().splitlines()
    first, last = text.index(begin), text.index(end)
    path.write_text("\n".join(text[:first + 1] + lines + text[last:]) + "\n")
