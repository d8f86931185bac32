// type: mux2tg
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : flintmux (IHP SG13G2)
//   module name      : flintmux_mux2tg_2
//   cell_description : 2:1 multiplexer, transmission-gate style, drive 2
//*****************************************************************

module flintmux_mux2tg_2 (X, A0, A1, S);

	output X;
	input A0, A1, S;

	// Function

	assign X = S ? A1 : A0;

	// Timing

	specify
		(A0 => X) = (0.0, 0.0);
		(A1 => X) = (0.0, 0.0);
		(S => X) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine
