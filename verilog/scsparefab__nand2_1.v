// scsparefab__nand2_1: Y = !(A & B)
`timescale 1ns / 1ps
`celldefine
module scsparefab__nand2_1 (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  A;
    input  B;

`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    nand gate (Y, A, B);
endmodule
`endcelldefine
