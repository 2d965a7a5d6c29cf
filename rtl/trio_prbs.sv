// PRBS7, 9, 15, 23 and 31 generators, 60 bits a word
module trio_prbs (
    input  logic ck,
    input  logic rst_n,
    input  logic run,
    input  logic [2:0] select,
    output logic [59:0] bits
);
    logic [59:0] prbs7, prbs9, prbs15, prbs23, prbs31;

    trio_lfsr #(.LENGTH(7),  .TAP(6))  u_prbs7  (.ck, .rst_n, .run, .bits(prbs7));
    trio_lfsr #(.LENGTH(9),  .TAP(5))  u_prbs9  (.ck, .rst_n, .run, .bits(prbs9));
    trio_lfsr #(.LENGTH(15), .TAP(14)) u_prbs15 (.ck, .rst_n, .run, .bits(prbs15));
    trio_lfsr #(.LENGTH(23), .TAP(18)) u_prbs23 (.ck, .rst_n, .run, .bits(prbs23));
    trio_lfsr #(.LENGTH(31), .TAP(28)) u_prbs31 (.ck, .rst_n, .run, .bits(prbs31));

    always_comb
        case (select)
            3'd1:    bits = prbs9;
            3'd2:    bits = prbs15;
            3'd3:    bits = prbs23;
            3'd4:    bits = prbs31;
            default: bits = prbs7;
        endcase
endmodule
