// Reset release synchronised to one clock
module trio_reset_sync (
    input  logic ck,
    input  logic rst_n,
    output logic rst_sync_n
);
    logic stage;

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            stage <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            stage <= 1'b1;
            rst_sync_n <= stage;
        end
endmodule
