import textwrap

WIDTH = 110


def markdown(blocks):
    """Blocks joined by blank lines, prose filled to the page width, and headings, tables, images and code as given."""
    return "\n\n".join(block if block.startswith(("#", "|", "!", "```")) else textwrap.fill(block, WIDTH)
                       for block in blocks) + "\n"
