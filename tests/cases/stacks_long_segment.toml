[[stack]]
name = "too_long"
devices = [
  { name = "M1", role = "mirror", flavour = "nfet_01v8", w = 1, l = 40, segments = 1, current = 10e-9 },
]
