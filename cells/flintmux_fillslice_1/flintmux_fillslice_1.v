// type: fillslice
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : flintmux (IHP SG13G2)
//   module name      : flintmux_fillslice_1
//   cell_description : Pad-pitch fill slice: supplies and bias carried through, no devices
//*****************************************************************

module flintmux_fillslice_1 (VDD, VSS, VBIAS);

	inout VDD, VSS, VBIAS;

	// Function

	// none: no logic; the ports are the supply straps and the bias track

	// Timing

	specify
	endspecify

endmodule
`endcelldefine
