// Main and post units from a calibrated count and a de-emphasis preset. The product, the clamp and the
// subtraction are taken in three registered steps to keep them off the ck125 critical path. The driver
// codes change only outside HS and in the follow window after entering it, so the latency costs nothing.
module trio_deemph (
    input  logic ck,
    input  logic rst_n,
    input  logic [6:0] units,
    input  logic [5:0] alpha,
    output logic [6:0] main_units,
    output logic [4:0] post_units
);
    // partial products, and the clamp N - 2P >= 11, P <= 31
    logic [9:0] partial_low, partial_high;
    logic [4:0] post_limit;
    logic [6:0] units_first;

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            partial_low <= '0;
            partial_high <= '0;
            post_limit <= '0;
            units_first <= '0;
        end else begin
            partial_low <= 10'(alpha[2:0]) * 10'(units);
            partial_high <= 10'(alpha[5:3]) * 10'(units);
            if (units < 7'd11)
                post_limit <= 5'd0;
            else if (units >= 7'd73)
                post_limit <= 5'd31;
            else
                post_limit <= 5'((units - 7'd11) >> 1);
            units_first <= units;
        end

    // P = round(alpha * N), alpha in 1/64, halves rounded up
    logic [12:0] product;
    logic [6:0] post_round;
    logic [4:0] post_limit_second;
    logic [6:0] units_second;

    assign product = 13'(partial_low) + {partial_high, 3'd0} + 13'd32;

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            post_round <= '0;
            post_limit_second <= '0;
            units_second <= '0;
        end else begin
            post_round <= product[12:6];
            post_limit_second <= post_limit;
            units_second <= units_first;
        end

    // clamp, then main units
    logic [4:0] post_third;
    logic [6:0] units_third;

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            post_third <= '0;
            units_third <= '0;
        end else begin
            post_third <= (post_round < 7'(post_limit_second)) ? post_round[4:0] : post_limit_second;
            units_third <= units_second;
        end

    assign main_units = units_third - 7'(post_third);
    assign post_units = post_third;
endmodule
