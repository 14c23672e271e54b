// Fill slice of 2 track(s), no logic.
`timescale 1ns/10ps
`celldefine
module isopitch_fill_2 ();
endmodule
`endcelldefine
