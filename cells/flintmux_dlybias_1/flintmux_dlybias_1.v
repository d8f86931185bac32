// type: dlybias
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : flintmux (IHP SG13G2)
//   module name      : flintmux_dlybias_1
//   cell_description : Bias for flintmux_dlyt_1: analog control VCTRL -> bias voltages
//                      VBN (rises with VCTRL) and VBP (falls with VCTRL)
//*****************************************************************

module flintmux_dlybias_1 (VBN, VBP, VCTRL);

	output VBN, VBP;
	input VCTRL;

	// Function

	// An analog cell: its outputs are DC levels (datasheet table), not logic. The logic
	// shadow keeps the direction of each: VBN high and VBP low for a high control.
	buf (VBN, VCTRL);
	not (VBP, VCTRL);

	// Timing

	// no timing arc: the outputs are DC bias levels, held while the tunable cells run
	specify
	endspecify

endmodule
`endcelldefine
