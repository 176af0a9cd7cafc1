// ==========================================================================
// sevrail_slice.v : black box of one sevrail clamp slice
// ==========================================================================
module sevrail_slice (
    inout VDD,
    inout VSS,
    input TRIG,
    input HOLD_N
);
endmodule
