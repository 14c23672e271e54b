[parameters]
pitch = 8

[[row]]
name = "row"
slices = [
  { cell = "router_pulldown", x = 0, tracks = 2 },
  { cell = "router_garbled", x = 2, tracks = 3 },
  { cell = "isopitch_fill_3", x = 5, tracks = 3 },
]
