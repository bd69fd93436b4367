# A string that is never closed
cell = "INV"
expect = "Illegal character"
settings = """
kind = "combinational
"""
