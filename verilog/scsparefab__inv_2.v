// scsparefab__inv_2: Y = !A
`timescale 1ns / 1ps
`celldefine
module scsparefab__inv_2 (
    Y,
    A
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

    not inverter (Y, A);
endmodule
`endcelldefine
