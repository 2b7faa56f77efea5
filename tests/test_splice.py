import pytest

from scripts.splice import BEGIN, END, RST_BEGIN, RST_END, splice


def test_splice_replaces_only_the_section():
    text = f"# title\n{BEGIN}\nold table\n{END}\nafter\n"
    assert splice(text, "| new |\n") == f"# title\n{BEGIN}\n| new |\n{END}\nafter\n"


@pytest.mark.parametrize("text", ["no markers", f"{END}\n{BEGIN}\n", f"{BEGIN}\n{BEGIN}\n{END}\n"])
def test_splice_refuses_a_broken_section(text):
    with pytest.raises(ValueError):
        splice(text, "| new |")


def test_splice_keeps_rst_blocks_apart():
    text = f"Title\n=====\n\n{RST_BEGIN}\n\nold\n\n{RST_END}\n\nafter\n"
    done = splice(text, ".. list-table::\n", RST_BEGIN, RST_END, "\n")
    assert done == f"Title\n=====\n\n{RST_BEGIN}\n\n.. list-table::\n\n{RST_END}\n\nafter\n"
