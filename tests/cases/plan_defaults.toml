[[row]]
name = "fill"
slices = [
  { cell = "isopitch_fill_2", x = 0, tracks = 2 },
  { cell = "isopitch_fill_4", x = 2, tracks = 4 },
  { cell = "isopitch_fill_4", x = 6, tracks = 4 },
  { cell = "isopitch_fill_4", x = 10, tracks = 4 },
  { cell = "isopitch_fill_4", x = 14, tracks = 4 },
  { cell = "isopitch_fill_4", x = 18, tracks = 4 },
  { cell = "isopitch_fill_4", x = 22, tracks = 4 },
  { cell = "isopitch_fill_4", x = 26, tracks = 4 },
]
