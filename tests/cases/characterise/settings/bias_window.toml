# A bias cell with a settle window
cell = "REF2"
expect = "a bias cell takes only kind"
settings = """
kind = "bias"
window_ns = 2.0
"""
