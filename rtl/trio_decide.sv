// One decision at a code: wait, then a majority of consecutive samples. close marks a decision
// whose majority won by a single sample (3 to 2 of five), firm one that all but one sample agree with
// (4 of five or more).
module trio_decide (
    input  logic ck,
    input  logic rst_n,
    input  logic clear,
    input  logic go,
    input  logic [7:0] wait_cycles,
    input  logic [3:0] samples,
    input  logic sample,
    output logic done,
    output logic decision,
    output logic close,
    output logic firm
);
    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] WAIT = 2'd1;
    localparam logic [1:0] TAKE = 2'd2;

    logic [1:0] state;
    logic [7:0] count;
    logic [3:0] taken;
    logic [4:0] ones;
    logic [4:0] ones_next;
    logic [5:0] twice_ones;
    logic last;

    assign ones_next = ones + 5'(sample);
    assign last = taken + 4'd1 >= samples;
    assign twice_ones = {ones_next, 1'b0};

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            taken <= '0;
            ones <= '0;
            done <= 1'b0;
            decision <= 1'b0;
            close <= 1'b0;
            firm <= 1'b0;
        end else begin
            done <= 1'b0;
            if (clear) begin
                state <= IDLE;
            end else if (go) begin
                state <= WAIT;
                count <= wait_cycles;
                taken <= '0;
                ones <= '0;
            end else begin
                case (state)
                    WAIT:
                        if (count == 8'd0)
                            state <= TAKE;
                        else
                            count <= count - 8'd1;
                    TAKE: begin
                        ones <= ones_next;
                        taken <= taken + 4'd1;
                        if (last) begin
                            state <= IDLE;
                            done <= 1'b1;
                            decision <= {ones_next, 1'b0} > {1'b0, samples};
                            close <= twice_ones == 6'(samples) + 6'd1 || twice_ones + 6'd1 == 6'(samples);
                            firm <= twice_ones > 6'(samples) ? ones_next + 5'd1 >= 5'(samples) : ones_next <= 5'd1;
                        end
                    end
                    default: ;
                endcase
            end
        end
endmodule
