// ==========================================================================
// sevrail_sense.v : black box of one sevrail rail-edge sense cell
// ==========================================================================
module sevrail_sense (
    inout  VDD,
    inout  VSS,
    output TRIG
);
endmodule
