// Parity and comparator for the routed block.
// Two 16-bit words are compared for equality and unsigned order, the parity
// of the first word is given, and the first word is matched against a fixed
// key. A fixed revision code goes out on its own port, so the mapped netlist
// keeps constants that OpenROAD ties off with tiehilo_1.
module parity_compare (
    input  wire [15:0] a,
    input  wire [15:0] b,
    output wire        parity,
    output wire        equal,
    output wire        greater,
    output wire        key_match,
    output wire [3:0]  revision
);

    localparam [15:0] KEY = 16'hC35A;
    localparam [3:0] REVISION = 4'b1001;

    assign parity = ^a;
    assign equal = a == b;
    assign greater = a > b;
    assign key_match = a == KEY;
    assign revision = REVISION;

endmodule
