import re


def subcircuit(text, name):
    """The text of one subcircuit, from its .subckt line to its .ends line."""
    found = re.search(r"^\.subckt %s (.*?)^\.ends %s" % (name, name), text, re.M | re.S)
    assert found, "no subcircuit %s" % name
    return found[0]


def elements(text):
    """Element lines of a subcircuit, without its header, comments and blank lines."""
    return [line for line in text.splitlines()[1:-1] if line.strip() and not line.startswith("*")]
