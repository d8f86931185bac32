// type: sermux
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : flintmux (IHP SG13G2)
//   module name      : flintmux_sermux_2
//   cell_description : Half-rate 2:1 serialiser (dual-edge flip-flop):
//                      CK=1: Y = D0 taken at the CK rising edge,
//                      CK=0: Y = D1 taken at the CK falling edge
//*****************************************************************

module flintmux_sermux_2 (Y, CK, D0, D1);

	output Y;
	input CK, D0, D1;
	reg q0, q1;

	// Function

	always_latch if (!CK) q0 = D0;	// latch 0 transparent while CK=0
	always_latch if (CK) q1 = D1;	// latch 1 transparent while CK=1
	assign Y = CK ? q0 : q1;

	// Timing

	specify
		(posedge CK => (Y +: D0)) = (0.0, 0.0);
		(negedge CK => (Y +: D1)) = (0.0, 0.0);
		$setup(D0, posedge CK, 0.0);
		$hold(posedge CK, D0, 0.0);
		$setup(D1, negedge CK, 0.0);
		$hold(negedge CK, D1, 0.0);
	endspecify

endmodule
`endcelldefine
