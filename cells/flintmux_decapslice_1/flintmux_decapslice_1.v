// type: decapslice
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : flintmux (IHP SG13G2)
//   module name      : flintmux_decapslice_1
//   cell_description : Pad-pitch decap slice: MOS capacitance between VDD and VSS
//*****************************************************************

module flintmux_decapslice_1 (VDD, VSS, VBIAS);

	inout VDD, VSS, VBIAS;

	// Function

	// none: no logic; the ports are the supply straps and the bias track

	// Timing

	specify
	endspecify

endmodule
`endcelldefine
