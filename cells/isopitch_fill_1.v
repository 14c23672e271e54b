// Fill slice of 1 track(s), no logic.
`timescale 1ns/10ps
`celldefine
module isopitch_fill_1 ();
endmodule
`endcelldefine
