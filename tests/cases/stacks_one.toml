# one nfet stack for the slow run of tools/gmid_tables.py

[headroom]
corner = "ss"
vdd = 1.6
margin = 0.05

[[stack]]
name = "single"
devices = [
  { name = "Mdiode", role = "diode", flavour = "nfet_01v8", w = 4, l = 8, segments = 1, current = 10e-9 },
  { name = "Msink", role = "mirror", flavour = "nfet_01v8", w = 1, l = 40, segments = 2, current = 10e-9 },
]
