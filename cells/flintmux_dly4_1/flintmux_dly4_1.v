// type: dly
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : flintmux (IHP SG13G2)
//   module name      : flintmux_dly4_1
//   cell_description : Delay cell, 4 inverters (short input stage, long-channel inner stages), drive 1
//*****************************************************************

module flintmux_dly4_1 (X, A);

	output X;
	input A;

	// Function

	buf (X, A);

	// Timing

	specify
		(A => X) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine
