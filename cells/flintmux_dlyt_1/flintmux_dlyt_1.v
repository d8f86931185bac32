// type: dlyt
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : flintmux (IHP SG13G2)
//   module name      : flintmux_dlyt_1
//   cell_description : Tunable delay cell, 3 current-starved inverters and an output
//                      inverter; stage current set by the analog bias inputs VBN / VBP
//                      (from flintmux_dlybias_1, control VCTRL), drive 1
//*****************************************************************

module flintmux_dlyt_1 (X, A, VBN, VBP);

	output X;
	input A;
	// Analog bias inputs: they set the delay, which a logic model cannot follow. Tie them to
	// a flintmux_dlybias_1's outputs; here they only make the ports.
	/* verilator lint_off UNUSEDSIGNAL */
	input VBN, VBP;
	/* verilator lint_on UNUSEDSIGNAL */

	// DELAY (ns): the A -> X delay at the control in use, for a simulation without SDF.
	// Read it from the datasheet's delay-versus-control table (e.g. 0.75 ns at VCTRL =
	// 0.70 VDD, typ). 0 by default, as every other model: an SDF from the Liberty (the
	// nominal control point, VCTRL = 0.70 VDD) annotates the A -> X path instead.
	parameter real DELAY = 0.0;

	// Function

	buf #(DELAY) (X, A);

	// Timing

	specify
		(A => X) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine
