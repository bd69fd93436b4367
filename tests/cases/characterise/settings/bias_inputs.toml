# A bias cell with an input
cell = "INV"
expect = "INV is a bias cell, so it needs outputs and no inputs"
settings = """
kind = "bias"
"""
