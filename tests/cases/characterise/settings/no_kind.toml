# No kind at all
cell = "INV"
expect = "kind None is not one of combinational, domino, flop, bias, physical"
settings = """
window_ns = 2.0
"""
