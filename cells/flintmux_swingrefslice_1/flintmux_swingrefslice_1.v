// type: swingrefslice
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : flintmux (IHP SG13G2)
//   module name      : flintmux_swingrefslice_1
//   cell_description : Pad-pitch swing reference: VBIAS near VDD/2 on the bias track
//*****************************************************************

module flintmux_swingrefslice_1 (VDD, VSS, VBIAS);

	inout VDD, VSS, VBIAS;

	// Function

	// none: no logic; VBIAS is an analog reference (DC-tested in make check)

	// Timing

	specify
	endspecify

endmodule
`endcelldefine
