import pytest

from scripts.splice import BEGIN, END, splice


def test_splice_replaces_only_the_section():
    text = f"# title\n{BEGIN}\nold table\n{END}\nafter\n"
    assert splice(text, "| new |\n") == f"# title\n{BEGIN}\n| new |\n{END}\nafter\n"


@pytest.mark.parametrize("text", ["no markers", f"{END}\n{BEGIN}\n", f"{BEGIN}\n{BEGIN}\n{END}\n"])
def test_splice_refuses_a_broken_section(text):
    with pytest.raises(ValueError):
        splice(text, "| new |")
