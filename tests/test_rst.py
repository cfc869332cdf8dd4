"""reST table tests"""
from jalcmx.rst import simple_table


def test_columns_take_their_widest_cell():
    text = simple_table([("Figure", "Unit"), ("Gain error", "%"), ("Noise", "")])
    assert text.splitlines() == [
        "==========  ====",
        "Figure      Unit",
        "==========  ====",
        "Gain error  %",
        "Noise       ..",
        "==========  ====",
    ]
