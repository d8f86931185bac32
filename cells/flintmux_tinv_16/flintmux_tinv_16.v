// type: tinv
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : flintmux (IHP SG13G2)
//   module name      : flintmux_tinv_16
//   cell_description : Tri-state inverter, low-active enable TE_B, drive 16
//*****************************************************************

module flintmux_tinv_16 (Y, A, TE_B);

	output Y;
	input A, TE_B;

	// Function

	notif0 (Y, A, TE_B);

	// Timing

	specify
		(A => Y) = (0.0, 0.0);
		(TE_B => Y) = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
	endspecify

endmodule
`endcelldefine
