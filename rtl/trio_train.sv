// Skew training. The first decision at codes 0/0 picks the direction (CAL_RES high steps dly_b,
// low steps dly_ac), then the chosen code steps up one decision at a time until the decision
// differs from the direction. A flip counts only when the next code confirms it, and the first
// code past the crossing is kept. Code 63 without a confirmed flip, more than four disagreements
// or the time-out end in train_fail with both codes back at zero. So does a confirmed flip when
// more than a quarter of all decisions so far were close votes (won by one sample), because a
// CAL_RES that is mostly noise gives coin-toss decisions whose first confirmed flip means nothing.
module trio_train (
    input  logic ck,
    input  logic rst_n,
    input  logic enable,
    input  logic start,
    input  logic [7:0] settle,
    input  logic [7:0] cycles_per_step,
    input  logic [3:0] samples,
    input  logic [5:0] timeout,
    input  logic cal_res,
    input  logic override,
    input  logic [5:0] override_ac,
    input  logic [5:0] override_b,
    output logic [5:0] dly_ac,
    output logic [5:0] dly_b,
    output logic busy,
    output logic done,
    output logic fail,
    output logic dir
);
    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] FIRST = 3'd2;
    localparam logic [2:0] ISSUE = 3'd3;
    localparam logic [2:0] STEP = 3'd4;
    localparam logic [2:0] CONFIRM = 3'd5;

    logic [2:0] state;
    logic [7:0] settle_count;
    logic [2:0] disagreements;
    logic [6:0] decisions;
    logic [6:0] closes;
    logic [6:0] decisions_now;
    logic [6:0] closes_now;
    logic noisy;
    logic [16:0] elapsed;
    logic go;
    logic decided;
    logic decision;
    logic close;
    logic [5:0] code;
    logic timed_out;

    assign busy = state != IDLE;
    assign code = dir ? dly_b : dly_ac;

    // the chosen line one code up
    logic [5:0] next_ac, next_b;
    assign next_ac = dir ? dly_ac : dly_ac + 6'd1;
    assign next_b = dir ? dly_b + 6'd1 : dly_b;
    assign timed_out = elapsed >= {timeout, 11'd0};

    // vote count, including the decision in hand
    assign decisions_now = decisions + 7'd1;
    assign closes_now = closes + 7'(close);
    assign noisy = {closes_now, 2'b00} > {2'b00, decisions_now};

    trio_decide u_decide (
        .ck, .rst_n,
        .clear(!busy),
        .go,
        .wait_cycles(cycles_per_step),
        .samples,
        .sample(cal_res),
        .done(decided),
        .decision,
        .close
    );

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            settle_count <= '0;
            disagreements <= '0;
            decisions <= '0;
            closes <= '0;
            elapsed <= '0;
            go <= 1'b0;
            dly_ac <= '0;
            dly_b <= '0;
            done <= 1'b0;
            fail <= 1'b0;
            dir <= 1'b0;
        end else begin
            go <= 1'b0;

            // start and abort
            if (state == IDLE) begin
                if (enable && start) begin
                    state <= SETTLE;
                    settle_count <= settle;
                    disagreements <= '0;
                    decisions <= '0;
                    closes <= '0;
                    elapsed <= '0;
                    dly_ac <= '0;
                    dly_b <= '0;
                    done <= 1'b0;
                    fail <= 1'b0;
                    dir <= 1'b0;
                end else if (override) begin
                    dly_ac <= override_ac;
                    dly_b <= override_b;
                end
            end else if (!enable) begin
                // left TRAIN: the codes may no longer change
                state <= IDLE;
            end else if (timed_out) begin
                state <= IDLE;
                dly_ac <= '0;
                dly_b <= '0;
                fail <= 1'b1;
            end else begin
                elapsed <= elapsed + 17'd1;
                if (decided) begin
                    decisions <= decisions_now;
                    closes <= closes_now;
                end

                case (state)
                    SETTLE:
                        if (settle_count == 8'd0) begin
                            state <= FIRST;
                            go <= 1'b1;
                        end else begin
                            settle_count <= settle_count - 8'd1;
                        end

                    // direction
                    FIRST:
                        if (decided) begin
                            dir <= decision;
                            state <= ISSUE;
                        end

                    // next code, or code 63 without a flip
                    ISSUE:
                        if (code == 6'd63) begin
                            state <= IDLE;
                            dly_ac <= '0;
                            dly_b <= '0;
                            fail <= 1'b1;
                        end else begin
                            dly_ac <= next_ac;
                            dly_b <= next_b;
                            go <= 1'b1;
                            state <= STEP;
                        end

                    STEP:
                        if (decided) begin
                            if (decision == dir) begin
                                state <= ISSUE;
                            end else if (code == 6'd63) begin
                                state <= IDLE;
                                dly_ac <= '0;
                                dly_b <= '0;
                                fail <= 1'b1;
                            end else begin
                                dly_ac <= next_ac;
                                dly_b <= next_b;
                                go <= 1'b1;
                                state <= CONFIRM;
                            end
                        end

                    // flip confirmed, keep the first code past the crossing unless the votes were noise
                    CONFIRM:
                        if (decided) begin
                            if (decision != dir && noisy) begin
                                state <= IDLE;
                                dly_ac <= '0;
                                dly_b <= '0;
                                fail <= 1'b1;
                            end else if (decision != dir) begin
                                if (dir)
                                    dly_b <= dly_b - 6'd1;
                                else
                                    dly_ac <= dly_ac - 6'd1;
                                done <= 1'b1;
                                state <= IDLE;
                            end else if (disagreements == 3'd4) begin
                                state <= IDLE;
                                dly_ac <= '0;
                                dly_b <= '0;
                                fail <= 1'b1;
                            end else begin
                                disagreements <= disagreements + 3'd1;
                                state <= ISSUE;
                            end
                        end

                    default: state <= IDLE;
                endcase
            end
        end
endmodule
