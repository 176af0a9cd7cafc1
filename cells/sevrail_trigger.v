// ==========================================================================
// sevrail_trigger.v : black box of the sevrail trigger
// ==========================================================================
module sevrail_trigger (
    inout  VDD,
    inout  VSS,
    input  TM,
    output TRIG,
    output HOLD_N
);
endmodule
