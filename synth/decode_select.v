module decode_select (
    input  wire       enable,
    input  wire [1:0] address,
    input  wire       select,
    input  wire [1:0] data,
    input  wire [2:0] and_or,
    input  wire [3:0] or_and,
    input  wire [1:0] either,
    output wire [3:0] decoded,
    output wire       selected_inverted,
    output wire       and_or_inverted,
    output wire       or_and_inverted,
    output wire       neither
);

    assign decoded  = enable ? (4'b0001 << address) : 4'b0000;
    assign selected_inverted = ~(select ? data[1] : data[0]);

    // a NOR2, an AOI21 and an OAI22 on inputs of their own, so that ABC has a use for each cell
    assign neither         = ~(either[0] | either[1]);
    assign and_or_inverted = ~((and_or[0] & and_or[1]) | and_or[2]);
    assign or_and_inverted = ~((or_and[0] | or_and[1]) & (or_and[2] | or_and[3]));

endmodule
