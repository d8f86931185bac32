// type: drvslice
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : flintmux (IHP SG13G2)
//   module name      : flintmux_drvslice_1
//   cell_description : Pad-pitch segmented voltage-mode driver: eight SST legs with
//                      enables EN0..EN7; PAD = DIN while any leg is enabled, else Z.
//                      The output resistance (R_leg / enabled legs) is analog: see the
//                      datasheet's impedance table.
//*****************************************************************

module flintmux_drvslice_1 (PAD, DIN, EN0, EN1, EN2, EN3, EN4, EN5, EN6, EN7, VDD, VSS, VBIAS);

	output PAD;
	input DIN, EN0, EN1, EN2, EN3, EN4, EN5, EN6, EN7;
	inout VDD, VSS, VBIAS;

	// Function

	wire en_any;

	or (en_any, EN0, EN1, EN2, EN3, EN4, EN5, EN6, EN7);
	bufif1 (PAD, DIN, en_any);

	// Timing

	specify
		(DIN => PAD) = (0.0, 0.0);
		(EN0 => PAD) = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
		(EN1 => PAD) = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
		(EN2 => PAD) = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
		(EN3 => PAD) = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
		(EN4 => PAD) = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
		(EN5 => PAD) = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
		(EN6 => PAD) = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
		(EN7 => PAD) = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
	endspecify

endmodule
`endcelldefine
