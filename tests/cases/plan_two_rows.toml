[parameters]
pitch = 30

[[row]]
name = "driver"
slices = [
  { cell = "isopitch_coldrv_2", x = 0, tracks = 12, free = [5] },
  { cell = "isopitch_fill_4", x = 12, tracks = 4, free = [1] },
  { cell = "isopitch_hitlatch_1", x = 16, tracks = 14 },
]

[[row]]
name = "latch"
slices = [
  { cell = "isopitch_fill_4", x = 26, tracks = 4 },
  { cell = "isopitch_hitlatch_1", x = 0, tracks = 14, free = [5, 9, 13] },
  { cell = "isopitch_fill_4", x = 14, tracks = 4 },
  { cell = "isopitch_fill_4", x = 18, tracks = 4 },
  { cell = "isopitch_fill_4", x = 22, tracks = 4 },
]

[[net]]
name = "T"
track = 5

[[net]]
name = "LOAD"
track = 13
