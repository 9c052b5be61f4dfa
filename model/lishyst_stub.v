// lishyst macro stub

(* blackbox *)
module lishyst (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  IN,
    input  IREF,
    input  PD,
    output OUT
);
endmodule
