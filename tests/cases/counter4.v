// -----------------------------------------------------------------------------
// counter4.v : 4-bit counter with enable for the Liberty reader check
// -----------------------------------------------------------------------------

module counter4 (
    input  wire       clock,
    input  wire       enable,
    input  wire       clear,
    output reg  [3:0] count
);

    // clear wins over enable
    always @(posedge clock)
        if (clear)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;

endmodule
