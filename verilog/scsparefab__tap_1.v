// scsparefab__tap_1: n-well tie to VPWR, substrate tie to VGND
`timescale 1ns / 1ps
`celldefine
module scsparefab__tap_1 (
`ifdef USE_POWER_PINS
    VPWR,
    VGND
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`else
    supply1 VPWR;
    supply0 VGND;
`endif
endmodule
`endcelldefine
