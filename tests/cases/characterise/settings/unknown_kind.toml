# A kind that has no planner
cell = "INV"
expect = "kind 'pulsed' is not one of combinational, domino, flop, bias, physical"
settings = """
kind = "pulsed"
"""
