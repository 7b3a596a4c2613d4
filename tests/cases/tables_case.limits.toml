# Locked part of the small configuration
[[spec]]
name = "s21"
figure = "sp.s21_db"
min = 18
about = "S21 at 24.125 GHz"

[[spec]]
name = "pdc"
figure = "power.pdc_mw"
max = 40
about = "Supply power"
