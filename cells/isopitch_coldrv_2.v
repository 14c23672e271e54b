// Tri-state column driver: Z follows A while TE_B is low.
`timescale 1ns/10ps
`celldefine
module isopitch_coldrv_2 (A, TE_B, Z);

	input A, TE_B;
	output Z;

	bufif0 (Z, A, TE_B);

endmodule
`endcelldefine
