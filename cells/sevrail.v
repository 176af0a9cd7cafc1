// ==========================================================================
// sevrail.v : black box of the sevrail rail clamp
// ==========================================================================
module sevrail (
    inout VDD,
    inout VSS,
    input TM
);
endmodule
