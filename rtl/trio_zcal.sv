// Impedance loop against the replica. The pull-up search runs first with the pull-down replica off,
// then the pull-down search with the pull-up replica at its stored result. Each search runs with
// the comparator inputs straight and then swapped, steps its code up from 0 until zcal_out reads
// "reached" on two codes in a row, and keeps the first of them. The stored code is the rounded
// mean of both searches and must lie in 40..127, and a search that reads "reached" at code 0 fails.
module trio_zcal (
    input  logic ck,
    input  logic rst_n,
    input  logic enable,
    input  logic start,
    input  logic [7:0] cycles_per_step,
    input  logic [3:0] samples,
    input  logic [5:0] timeout,
    input  logic zcal_out,
    input  logic override,
    input  logic [6:0] override_pu,
    input  logic [6:0] override_pd,
    output logic [6:0] zcode_pu,
    output logic [6:0] zcode_pd,
    output logic zcal_en,
    output logic zcal_sel_pd,
    output logic zcal_swap,
    output logic [6:0] zcal_pu,
    output logic [6:0] zcal_pd,
    output logic busy,
    output logic done,
    output logic fail
);
    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] START_CHECK = 3'd2;
    localparam logic [2:0] ISSUE = 3'd3;
    localparam logic [2:0] STEP = 3'd4;
    localparam logic [2:0] CONFIRM = 3'd5;
    localparam logic [2:0] RESULT = 3'd6;

    localparam logic [7:0] WINDOW_LOW = 8'd40;
    localparam logic [7:0] WINDOW_HIGH = 8'd127;

    logic [2:0] state;
    logic pulldown_step;
    logic swap;
    logic [6:0] code;
    logic [6:0] first_result;
    logic [6:0] pullup_result;
    logic [2:0] disagreements;
    logic [16:0] elapsed;
    logic go;
    logic decided;
    logic decision;
    logic timed_out;
    logic [7:0] mean;

    assign busy = state != IDLE;
    assign timed_out = elapsed >= {timeout, 11'd0};

    assign zcal_en = busy;
    assign zcal_sel_pd = busy & pulldown_step;
    assign zcal_swap = busy & swap;
    assign zcal_pu = !busy ? 7'd0 : pulldown_step ? pullup_result : code;
    assign zcal_pd = (busy & pulldown_step) ? code : 7'd0;

    trio_decide u_decide (
        .ck, .rst_n,
        .clear(!busy),
        .go,
        .wait_cycles(cycles_per_step),
        .samples,
        .sample(zcal_out),
        .done(decided),
        .decision,
        .close()
    );

    // The mean is registered because the sum and the window check behind it miss ck125 at the slow
    // corner. The code holds from CONFIRM into RESULT and the decision takes several cycles, so the
    // register is ready when RESULT reads it. The result is code - 1, the first code that read "reached".
    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n)
            mean <= '0;
        else
            mean <= (8'(first_result) + 8'(code - 7'd1) + 8'd1) >> 1;

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            pulldown_step <= 1'b0;
            swap <= 1'b0;
            code <= '0;
            first_result <= '0;
            pullup_result <= '0;
            disagreements <= '0;
            elapsed <= '0;
            go <= 1'b0;
            zcode_pu <= 7'd80;
            zcode_pd <= 7'd80;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            go <= 1'b0;

            // start and abort
            if (state == IDLE) begin
                if (enable && start) begin
                    state <= SEARCH;
                    pulldown_step <= 1'b0;
                    swap <= 1'b0;
                    elapsed <= '0;
                    done <= 1'b0;
                    fail <= 1'b0;
                end else if (override) begin
                    zcode_pu <= override_pu;
                    zcode_pd <= override_pd;
                end
            end else if (!enable) begin
                state <= IDLE;
            end else if (timed_out) begin
                state <= IDLE;
                fail <= 1'b1;
            end else begin
                elapsed <= elapsed + 17'd1;
                case (state)
                    SEARCH: begin
                        code <= '0;
                        disagreements <= '0;
                        go <= 1'b1;
                        state <= START_CHECK;
                    end

                    START_CHECK:
                        if (decided) begin
                            if (decision) begin
                                state <= IDLE;
                                fail <= 1'b1;
                            end else begin
                                state <= ISSUE;
                            end
                        end

                    ISSUE:
                        if (code == 7'd127) begin
                            state <= IDLE;
                            fail <= 1'b1;
                        end else begin
                            code <= code + 7'd1;
                            go <= 1'b1;
                            state <= STEP;
                        end

                    STEP:
                        if (decided) begin
                            if (!decision) begin
                                state <= ISSUE;
                            end else if (code == 7'd127) begin
                                state <= IDLE;
                                fail <= 1'b1;
                            end else begin
                                code <= code + 7'd1;
                                go <= 1'b1;
                                state <= CONFIRM;
                            end
                        end

                    CONFIRM:
                        if (decided) begin
                            if (decision) begin
                                state <= RESULT;
                            end else if (disagreements == 3'd4) begin
                                state <= IDLE;
                                fail <= 1'b1;
                            end else begin
                                disagreements <= disagreements + 3'd1;
                                state <= ISSUE;
                            end
                        end

                    // mean of the straight and swapped searches
                    RESULT:
                        if (!swap) begin
                            first_result <= code - 7'd1;
                            swap <= 1'b1;
                            state <= SEARCH;
                        end else if (mean < WINDOW_LOW || mean > WINDOW_HIGH) begin
                            state <= IDLE;
                            fail <= 1'b1;
                        end else if (!pulldown_step) begin
                            pullup_result <= mean[6:0];
                            pulldown_step <= 1'b1;
                            swap <= 1'b0;
                            state <= SEARCH;
                        end else begin
                            zcode_pu <= pullup_result;
                            zcode_pd <= mean[6:0];
                            done <= 1'b1;
                            state <= IDLE;
                        end

                    default: state <= IDLE;
                endcase
            end
        end
endmodule
