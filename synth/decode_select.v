module decode_select (
    input  wire       enable,
    input  wire [1:0] address,
    input  wire       select,
    input  wire [1:0] data,
    output wire [3:0] decoded,
    output wire       selected
);

    assign decoded  = enable ? (4'b0001 << address) : 4'b0000;
    assign selected = select ? data[1] : data[0];

endmodule
