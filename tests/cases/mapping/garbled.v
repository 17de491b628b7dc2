module garbled (
    input clk,
    input a,
    output reg q
);

    always @(posedge clk)
        q <= a &
endmodule
