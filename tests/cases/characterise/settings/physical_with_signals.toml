# A cell with signal ports called physical
cell = "INV"
expect = "INV is physical but has signal ports \\['A', 'Y'\\]"
settings = """
kind = "physical"
"""
