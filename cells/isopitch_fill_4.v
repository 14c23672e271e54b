// Fill slice of 4 track(s), no logic.
`timescale 1ns/10ps
`celldefine
module isopitch_fill_4 ();
endmodule
`endcelldefine
