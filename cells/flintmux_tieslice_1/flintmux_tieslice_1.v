// type: tieslice
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : flintmux (IHP SG13G2)
//   module name      : flintmux_tieslice_1
//   cell_description : Pad-pitch tie slice: constant TIE_HI = 1 and TIE_LO = 0
//*****************************************************************

module flintmux_tieslice_1 (TIE_HI, TIE_LO, VDD, VSS, VBIAS);

	output TIE_HI, TIE_LO;
	inout VDD, VSS, VBIAS;

	// Function

	buf (TIE_HI, 1'b1);
	buf (TIE_LO, 1'b0);

	// Timing

	specify
	endspecify

endmodule
`endcelldefine
