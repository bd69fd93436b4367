# No kind at all
cell = "INV"
expect = "kind None is not one of combinational, domino, bias, physical"
settings = """
window_ns = 2.0
"""
