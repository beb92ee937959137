// -----------------------------------------------------------------------------
// comparator4.v : 4-bit magnitude comparator for the Liberty reader check
// -----------------------------------------------------------------------------

module comparator4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       greater,
    output wire       equal
);

    // bits that agree
    wire [3:0] same = ~(a ^ b);

    // a is greater at the first bit from the top where the two differ
    assign greater = (a[3] & ~b[3])
                   | (same[3] & a[2] & ~b[2])
                   | (same[3] & same[2] & a[1] & ~b[1])
                   | (same[3] & same[2] & same[1] & a[0] & ~b[0]);

    assign equal = &same;

endmodule
