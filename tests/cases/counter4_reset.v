// -----------------------------------------------------------------------------
// counter4_reset.v : counter4 with an asynchronous clear, for a failing map
// -----------------------------------------------------------------------------

module counter4_reset (
    input  wire       clock,
    input  wire       enable,
    input  wire       clear,
    output reg  [3:0] count
);

    // clear at once, without the clock
    always @(posedge clock or posedge clear)
        if (clear)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;

endmodule
