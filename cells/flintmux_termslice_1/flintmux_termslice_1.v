// type: termslice
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : flintmux (IHP SG13G2)
//   module name      : flintmux_termslice_1
//   cell_description : Pad-pitch split line termination, rppd with a 4-bit trim per half:
//                      50 ohm to VDD/2 at the calibrated code (datasheet: value per code)
//*****************************************************************

module flintmux_termslice_1 (PD_EN, PD0, PD1, PD2, PD3, PU_EN_B, PU_B0, PU_B1, PU_B2, PU_B3,
                             PAD, VBIAS, VDD, VSS);

	input PD_EN, PD0, PD1, PD2, PD3;
	input PU_EN_B, PU_B0, PU_B1, PU_B2, PU_B3;
	inout PAD;
	inout VDD, VSS, VBIAS;

	// Function

	// A resistor, modelled by its pull direction at weak strength: a driver (strong)
	// always wins; with both halves on and no driver the line rests between the rails (x),
	// with neither half on it floats (z). The resistance per code is in the datasheet.
	wire pd_on = PD_EN | PD0 | PD1 | PD2 | PD3;
	wire pu_on = !PU_EN_B | !PU_B0 | !PU_B1 | !PU_B2 | !PU_B3;
	assign (weak0, weak1) PAD = pd_on ? 1'b0 : 1'bz;
	assign (weak0, weak1) PAD = pu_on ? 1'b1 : 1'bz;

	// Timing

	specify
	endspecify

endmodule
`endcelldefine
