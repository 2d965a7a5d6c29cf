// Main and post units from a calibrated count and a de-emphasis preset
module trio_deemph (
    input  logic [6:0] units,
    input  logic [5:0] alpha,
    output logic [6:0] main_units,
    output logic [4:0] post_units
);
    logic [12:0] product;
    logic [6:0] post_round;
    logic [6:0] post_limit;
    logic [6:0] post;

    // P = round(alpha * N), alpha in 1/64, halves rounded up
    assign product = 13'(alpha) * 13'(units) + 13'd32;
    assign post_round = product[12:6];

    // N - 2P >= 11 keeps every step under 1.45 dB, and the post array holds 31 units
    always_comb begin
        post_limit = (units >= 7'd11) ? 7'((units - 7'd11) >> 1) : 7'd0;
        if (post_limit > 7'd31)
            post_limit = 7'd31;
        post = (post_round < post_limit) ? post_round : post_limit;
    end

    assign main_units = units - post;
    assign post_units = post[4:0];
endmodule
