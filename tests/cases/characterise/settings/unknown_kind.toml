# A kind that has no planner
cell = "INV"
expect = "kind 'domino' is not one of combinational, physical"
settings = """
kind = "domino"
"""
