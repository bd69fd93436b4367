# Specification rows and no corner
[[spec]]
name = "inv_delay"
figure = "inv.delay_ps"
max = 50
