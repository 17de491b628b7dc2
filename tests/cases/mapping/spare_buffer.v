(* blackbox *)
module spare_buffer (
    input A,
    output X
);
endmodule

module with_spare (
    input clk,
    input a,
    output reg q,
    output y
);

    always @(posedge clk)
        q <= ~a;

    spare_buffer hold (.A(q), .X(y));

endmodule
