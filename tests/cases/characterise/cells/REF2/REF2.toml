# REF2 characterisation
kind = "bias"
