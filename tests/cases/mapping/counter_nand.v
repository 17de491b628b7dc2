module counter_nand (
    input clk,
    input clear,
    input enable,
    input a,
    input b,
    output reg [2:0] count,
    output reg nand_ab
);

    always @(posedge clk) begin
        if (clear)
            count <= 3'd0;
        else if (enable)
            count <= count + 3'd1;
        nand_ab <= ~(a & b);
    end

endmodule
