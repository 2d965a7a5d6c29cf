// Symbol encoder for one 20-symbol word a clock. Each symbol is a rotation (none, clockwise or
// counter-clockwise) and a polarity flip of the wire state, so the state after symbol i is the state
// before the word composed with a prefix sum of rotations (mod 3) and of flips (mod 2). The word is
// registered on entry, the first stage folds the symbols and sums neighbouring pairs, the second
// completes the prefix sums, and the third adds the state carried from the previous word and
// registers the rails.
module trio_encoder (
    input  logic ck,
    input  logic rst_n,
    input  logic [1:0] kind,
    input  logic [59:0] symbols,
    output logic [19:0] a_up,
    output logic [19:0] a_dn,
    output logic [19:0] b_up,
    output logic [19:0] b_dn,
    output logic [19:0] c_up,
    output logic [19:0] c_dn
);
    localparam logic [1:0] KIND_ZERO = 2'd0;
    localparam logic [1:0] KIND_TOGGLE = 2'd1;

    // axis x = 0, y = 1, z = 2; sign 0 is +
    localparam logic [1:0] AXIS_X = 2'd0;

    function automatic logic [1:0] add_mod3(input logic [1:0] left, input logic [1:0] right);
        logic [2:0] sum;
        sum = left + right;
        return (sum >= 3'd3) ? 2'(sum - 3'd3) : sum[1:0];
    endfunction

    // The word is registered before the fold, because the symbol source's selection and the PRBS
    // generator's parallel output in front of the fold missed ck125 at the slow corner.
    logic [1:0] kind_in;
    logic [59:0] symbols_in;

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            kind_in <= KIND_ZERO;
            symbols_in <= '0;
        end else begin
            kind_in <= kind;
            symbols_in <= symbols;
        end

    // fold and split into rotation and flip
    logic [1:0] kind_q;
    logic [19:0][1:0] rotation_q;
    logic [19:0] flip_q;
    logic [19:0][1:0] rotation;
    logic [19:0] flip;
    logic [19:0][1:0] rotation_pair;
    logic [19:0] flip_pair;

    always_comb
        for (int i = 0; i < 20; i++) begin
            logic [2:0] value;
            value = symbols_in[3*i +: 3];
            if (value >= 3'd5)
                value = value - 3'd5;
            flip[i] = (value == 3'd4) | value[0];
            if (value == 3'd4)
                rotation[i] = 2'd0;
            else
                rotation[i] = value[1] ? 2'd1 : 2'd2;
        end

    // The first level of the prefix is taken here, where the symbol inputs leave time for it,
    // because the five levels together miss ck125 at the slow corner.
    always_comb begin
        rotation_pair[0] = rotation[0];
        flip_pair[0] = flip[0];
        for (int i = 1; i < 20; i++) begin
            rotation_pair[i] = add_mod3(rotation[i], rotation[i-1]);
            flip_pair[i] = flip[i] ^ flip[i-1];
        end
    end

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            kind_q <= KIND_ZERO;
            rotation_q <= '0;
            flip_q <= '0;
        end else begin
            kind_q <= kind_in;
            rotation_q <= rotation_pair;
            flip_q <= flip_pair;
        end

    // prefix over the word
    logic [1:0] kind_prefix;
    logic [19:0][1:0] rotation_sum;
    logic [19:0] flip_sum;
    logic [19:0][1:0] rotation_prefix;
    logic [19:0] flip_prefix;

    always_comb begin
        logic [19:0][1:0] partial;
        rotation_prefix = rotation_q;
        flip_prefix = flip_q;
        for (int level = 1; level < 5; level++) begin
            partial = rotation_prefix;
            for (int i = 0; i < 20; i++)
                if (i >= (1 << level))
                    partial[i] = add_mod3(rotation_prefix[i], rotation_prefix[i-(1 << level)]);
            rotation_prefix = partial;
            flip_prefix = flip_prefix ^ (flip_prefix << (1 << level));
        end
    end

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            kind_prefix <= KIND_ZERO;
            rotation_sum <= '0;
            flip_sum <= '0;
        end else begin
            kind_prefix <= kind_q;
            rotation_sum <= rotation_prefix;
            flip_sum <= flip_prefix;
        end

    // states and rails
    logic [1:0] axis_q;
    logic sign_q;
    logic [19:0] a_up_d, a_dn_d, b_up_d, b_dn_d, c_up_d, c_dn_d;

    always_comb
        for (int i = 0; i < 20; i++) begin
            logic [1:0] axis;
            logic negative;
            axis = add_mod3(axis_q, rotation_sum[i]);
            negative = sign_q ^ flip_sum[i];
            if (kind_prefix == KIND_TOGGLE) begin
                axis = AXIS_X;
                negative = (i % 2) == 1;
            end
            a_up_d[i] = (axis == 2'd0 && !negative) || (axis == 2'd2 && negative);
            a_dn_d[i] = (axis == 2'd0 && negative) || (axis == 2'd2 && !negative);
            b_up_d[i] = (axis == 2'd1 && !negative) || (axis == 2'd0 && negative);
            b_dn_d[i] = (axis == 2'd1 && negative) || (axis == 2'd0 && !negative);
            c_up_d[i] = (axis == 2'd2 && !negative) || (axis == 2'd1 && negative);
            c_dn_d[i] = (axis == 2'd2 && negative) || (axis == 2'd1 && !negative);
        end

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            axis_q <= AXIS_X;
            sign_q <= 1'b0;
            {a_up, a_dn, b_up, b_dn, c_up, c_dn} <= '0;
        end else begin
            case (kind_prefix)
                KIND_ZERO: begin
                    axis_q <= AXIS_X;
                    sign_q <= 1'b0;
                    {a_up, a_dn, b_up, b_dn, c_up, c_dn} <= '0;
                end
                KIND_TOGGLE: begin
                    axis_q <= AXIS_X;
                    sign_q <= 1'b1;
                    {a_up, a_dn, b_up, b_dn, c_up, c_dn} <= {a_up_d, a_dn_d, b_up_d, b_dn_d, c_up_d, c_dn_d};
                end
                default: begin
                    axis_q <= add_mod3(axis_q, rotation_sum[19]);
                    sign_q <= sign_q ^ flip_sum[19];
                    {a_up, a_dn, b_up, b_dn, c_up, c_dn} <= {a_up_d, a_dn_d, b_up_d, b_dn_d, c_up_d, c_dn_d};
                end
            endcase
        end
endmodule
