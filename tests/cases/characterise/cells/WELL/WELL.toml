# WELL characterisation
kind = "physical"
