// Testbench of flintmux_termslice_1.v (tests/test_term.py): the pull direction per control state.
`timescale 1ns/10ps
module tb;
  reg en, pd0, pueb, pub0, drv, den;
  wire pad;
  assign pad = den ? drv : 1'bz;
  flintmux_termslice_1 dut(.PD_EN(en), .PD0(pd0), .PD1(1'b0), .PD2(1'b0), .PD3(1'b0), .PU_EN_B(pueb),
    .PU_B0(pub0), .PU_B1(1'b1), .PU_B2(1'b1), .PU_B3(1'b1), .PAD(pad), .VBIAS(), .VDD(), .VSS());
  initial begin
    den=0; drv=0;
    en=0; pd0=0; pueb=1; pub0=1; #1 $display("off %b", pad);
    en=1; #1 $display("pd %b", pad);
    en=0; pd0=1; #1 $display("pd0 %b", pad);
    pd0=0; pueb=0; #1 $display("pu %b", pad);
    en=1; #1 $display("both %b", pad);
    den=1; drv=1; #1 $display("drv1 %b", pad);
    drv=0; #1 $display("drv0 %b", pad);
    $finish;
  end
endmodule
