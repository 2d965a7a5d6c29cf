// Fibonacci LFSR x^LENGTH + x^TAP + 1 advancing BITS bits a clock, bit 0 the earliest
module trio_lfsr #(
    parameter int LENGTH = 7,
    parameter int TAP = 6,
    parameter int BITS = 60
) (
    input  logic ck,
    input  logic rst_n,
    input  logic run,
    output logic [BITS-1:0] bits
);
    logic [LENGTH-1:0] state;
    logic [LENGTH-1:0] state_next;

    function automatic logic [LENGTH+BITS-1:0] advance(input logic [LENGTH-1:0] from);
        logic [LENGTH-1:0] register;
        logic [BITS-1:0] out;
        register = from;
        for (int i = 0; i < BITS; i++) begin
            out[i] = register[LENGTH-1] ^ register[TAP-1];
            register = {register[LENGTH-2:0], out[i]};
        end
        return {register, out};
    endfunction

    assign {state_next, bits} = advance(state);

    // reseeded to all ones whenever it is not running
    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n)
            state <= '1;
        else if (run)
            state <= state_next;
        else
            state <= '1;
endmodule
