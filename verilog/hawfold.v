// Black-box view of the hawfold buffer for integration, written by views/write.py from cells/hawfold.spice.
(* blackbox *)
module hawfold (
    inout  wire vdd,  // power
    inout  wire vss,  // ground
    input  wire en,
    input  wire lp,
    input  wire ibias,
    input  wire inp,
    input  wire inn,
    output wire out
);
endmodule
