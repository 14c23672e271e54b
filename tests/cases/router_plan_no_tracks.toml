[parameters]
pitch = 8

[[row]]
name = "row"
slices = [
  { cell = "router_pulldown", x = 0 },
  { cell = "isopitch_fill_5", x = 3, tracks = 5 },
]
