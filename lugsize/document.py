# =============================================================================
# lugsize/document.py
# Generated blocks of the project's documents
# =============================================================================


def replaced(text, block, begin, end):
    """The text with the block between its markers replaced by block.

    None when begin and end are not one pair in that order, so that each
    writer raises its own error naming its document.
    """
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        return None
    return text[:text.index(begin)] + block + text[text.index(end) + len(end):]
