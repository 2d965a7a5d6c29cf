// 2:1 stage from 20-symbol words on ck125 to 10-bit rail words on ck250. A flag toggles with every
// word, and its ck250 copy differs from it only in the first ck250 cycle of a word. The half select is
// registered one ck250 cycle ahead from that comparison, so the 60 multiplexers hang on a flop.
// Both clocks come from one source with coincident rising edges, so the ck125 to ck250 paths are
// ordinary synchronous paths of one ck250 period.
module trio_mux2 (
    input  logic ck125,
    input  logic ck250,
    input  logic rst125_n,
    input  logic rst250_n,
    input  logic [19:0] a_up,
    input  logic [19:0] a_dn,
    input  logic [19:0] b_up,
    input  logic [19:0] b_dn,
    input  logic [19:0] c_up,
    input  logic [19:0] c_dn,
    output logic [9:0] rail_a_up,
    output logic [9:0] rail_a_dn,
    output logic [9:0] rail_b_up,
    output logic [9:0] rail_b_dn,
    output logic [9:0] rail_c_up,
    output logic [9:0] rail_c_dn
);
    logic word_flag;
    logic seen_flag;
    logic first_half;

    always_ff @(posedge ck125 or negedge rst125_n)
        if (!rst125_n)
            word_flag <= 1'b0;
        else
            word_flag <= !word_flag;

    // the cycle after a second half is a first half
    always_ff @(posedge ck250 or negedge rst250_n)
        if (!rst250_n) begin
            seen_flag <= 1'b0;
            first_half <= 1'b0;
        end else begin
            seen_flag <= word_flag;
            first_half <= word_flag == seen_flag;
        end

    always_ff @(posedge ck250 or negedge rst250_n)
        if (!rst250_n) begin
            {rail_a_up, rail_a_dn, rail_b_up, rail_b_dn, rail_c_up, rail_c_dn} <= '0;
        end else if (first_half) begin
            rail_a_up <= a_up[9:0];
            rail_a_dn <= a_dn[9:0];
            rail_b_up <= b_up[9:0];
            rail_b_dn <= b_dn[9:0];
            rail_c_up <= c_up[9:0];
            rail_c_dn <= c_dn[9:0];
        end else begin
            rail_a_up <= a_up[19:10];
            rail_a_dn <= a_dn[19:10];
            rail_b_up <= b_up[19:10];
            rail_b_dn <= b_dn[19:10];
            rail_c_up <= c_up[19:10];
            rail_c_dn <= c_dn[19:10];
        end
endmodule
