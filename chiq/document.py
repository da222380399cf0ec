import subprocess
import textwrap

WIDTH = 110


def markdown(blocks):
    """Blocks joined by blank lines, prose filled to the page width, and headings, tables, images and code as given."""
    return "\n\n".join(block if block.startswith(("#", "|", "!", "```")) else textwrap.fill(block, WIDTH)
                       for block in blocks) + "\n"


def tree_commit(path):
    """The commit of the work tree that holds path, with -dirty for uncommitted changes."""
    result = subprocess.run(["git", "-C", str(path), "describe", "--always", "--dirty"], capture_output=True,
                            text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise OSError(f"{path} is not in a git work tree")
    return result.stdout.strip()
