// type: tbuf
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : flintmux (IHP SG13G2)
//   module name      : flintmux_tbuf_1
//   cell_description : Tri-state buffer, low-active enable TE_B, drive 1
//*****************************************************************

module flintmux_tbuf_1 (Y, A, TE_B);

	output Y;
	input A, TE_B;

	// Function

	bufif0 (Y, A, TE_B);

	// Timing

	specify
		(A => Y) = (0.0, 0.0);
		(TE_B => Y) = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
	endspecify

endmodule
`endcelldefine
