// Skew training. The first decision at codes 0/0 picks the direction (CAL_RES high steps dly_b, low
// steps dly_ac), and the chosen code steps up a decision at a time until a decision differs. That flip is
// accepted once two codes in a row (three for a flip among the first decisions) win all but one sample in
// the new sign, while a vote back in the old sign decides the flip's code again. The code below an
// accepted flip is decided once more and kept if it is firmly in the new sign. A flip at code 1 is checked
// at code 0 instead, where a firm opposite result restarts training once the other way.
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
    localparam logic [2:0] RECHECK = 3'd6;
    localparam logic [2:0] BACK = 3'd7;

    // Close votes are judged once six decisions lie before the crossing, and more than three in
    // eight of them fail training. A matched board has fewer decisions than that before its crossing,
    // all next to it and close by nature, while a dead CAL_RES makes 62 % of its votes close and a
    // 20 % sample error rate 26 %.
    localparam logic [6:0] CLOSE_JUDGED_AFTER = 7'd6;

    logic [2:0] state;
    logic [7:0] settle_count;
    logic [2:0] disagreements;
    logic [6:0] decisions;
    logic [6:0] closes;
    logic [6:0] before_decisions;
    logic [6:0] before_closes;
    logic [5:0] crossing;
    logic [1:0] firm_codes;
    logic [1:0] firm_needed;
    logic restarted;
    logic recheck_again;
    logic noisy;
    logic [16:0] elapsed;
    logic go;
    logic decided;
    logic decision;
    logic close;
    logic firm;
    logic flipped;
    logic [5:0] code;
    logic timed_out;

    assign busy = state != IDLE;
    assign code = dir ? dly_b : dly_ac;
    assign flipped = decision != dir;

    // the chosen line one code up
    logic [5:0] next_ac, next_b;
    assign next_ac = dir ? dly_ac : dly_ac + 6'd1;
    assign next_b = dir ? dly_b + 6'd1 : dly_b;
    assign timed_out = elapsed >= {timeout, 11'd0};

    // A flip too early for the close-vote limit needs a third firm code, because a dead CAL_RES gives
    // two firm codes in a row to 3.5 % of its flips and three to 0.7 %.
    assign firm_needed = before_decisions >= CLOSE_JUDGED_AFTER ? 2'd2 : 2'd3;

    // close votes before the crossing, more than 3/8 of at least six
    assign noisy = before_decisions >= CLOSE_JUDGED_AFTER
        && {3'b000, before_closes} << 3 > {3'b000, before_decisions} * 10'd3;

    trio_decide u_decide (
        .ck, .rst_n,
        .clear(!busy),
        .go,
        .wait_cycles(cycles_per_step),
        .samples,
        .sample(cal_res),
        .done(decided),
        .decision,
        .close,
        .firm
    );

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            settle_count <= '0;
            disagreements <= '0;
            decisions <= '0;
            closes <= '0;
            before_decisions <= '0;
            before_closes <= '0;
            crossing <= '0;
            firm_codes <= '0;
            restarted <= 1'b0;
            recheck_again <= 1'b0;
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
                    before_decisions <= '0;
                    before_closes <= '0;
                    crossing <= '0;
                    firm_codes <= '0;
                    restarted <= 1'b0;
                    recheck_again <= 1'b0;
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
                    decisions <= decisions + 7'd1;
                    closes <= closes + 7'(close);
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

                    // a flip needs two more codes
                    STEP:
                        if (decided) begin
                            if (!flipped) begin
                                state <= ISSUE;
                            end else if (code >= 6'd62) begin
                                state <= IDLE;
                                dly_ac <= '0;
                                dly_b <= '0;
                                fail <= 1'b1;
                            end else begin
                                before_decisions <= decisions;
                                before_closes <= closes;
                                crossing <= code;
                                firm_codes <= '0;
                                dly_ac <= next_ac;
                                dly_b <= next_b;
                                go <= 1'b1;
                                state <= CONFIRM;
                            end
                        end

                    // A close vote in the new sign keeps the flip but needs two firm codes after it,
                    // and a vote in the old sign is a disagreement.
                    CONFIRM:
                        if (decided) begin
                            if (flipped && firm && firm_codes + 2'd1 < firm_needed) begin
                                firm_codes <= firm_codes + 2'd1;
                                dly_ac <= next_ac;
                                dly_b <= next_b;
                                go <= 1'b1;
                            end else if (flipped && firm && noisy) begin
                                state <= IDLE;
                                dly_ac <= '0;
                                dly_b <= '0;
                                fail <= 1'b1;
                            end else if (flipped && firm && crossing == 6'd1 && !restarted) begin
                                dly_ac <= '0;
                                dly_b <= '0;
                                go <= 1'b1;
                                state <= RECHECK;
                            end else if (flipped && firm && crossing >= 6'd2) begin
                                if (dir)
                                    dly_b <= crossing - 6'd1;
                                else
                                    dly_ac <= crossing - 6'd1;
                                go <= 1'b1;
                                state <= BACK;
                            end else if (flipped && firm) begin
                                if (dir)
                                    dly_b <= crossing;
                                else
                                    dly_ac <= crossing;
                                done <= 1'b1;
                                state <= IDLE;
                            end else if (flipped && code >= 6'd62) begin
                                state <= IDLE;
                                dly_ac <= '0;
                                dly_b <= '0;
                                fail <= 1'b1;
                            end else if (flipped) begin
                                firm_codes <= '0;
                                dly_ac <= next_ac;
                                dly_b <= next_b;
                                go <= 1'b1;
                            end else if (disagreements == 3'd4) begin
                                state <= IDLE;
                                dly_ac <= '0;
                                dly_b <= '0;
                                fail <= 1'b1;
                            end else begin
                                // back to the flip's code, since a wrong sample here would otherwise
                                // move the crossing up by the codes already spent on it
                                disagreements <= disagreements + 3'd1;
                                if (dir)
                                    dly_b <= crossing;
                                else
                                    dly_ac <= crossing;
                                go <= 1'b1;
                                state <= STEP;
                            end
                        end

                    // code 0 again after a flip at code 1, twice if the first vote is close
                    RECHECK:
                        if (decided) begin
                            if (close && !recheck_again) begin
                                recheck_again <= 1'b1;
                                go <= 1'b1;
                            end else if (flipped && firm) begin
                                dir <= decision;
                                restarted <= 1'b1;
                                decisions <= 7'd1;
                                closes <= 7'(close);
                                disagreements <= '0;
                                state <= ISSUE;
                            end else begin
                                if (dir)
                                    dly_b <= 6'd1;
                                else
                                    dly_ac <= 6'd1;
                                done <= 1'b1;
                                state <= IDLE;
                            end
                        end

                    // The code below the flip once more, since noise there can hide the crossing for a
                    // code. It is kept only on a firm vote in the new sign.
                    BACK:
                        if (decided) begin
                            if (!(flipped && firm)) begin
                                if (dir)
                                    dly_b <= crossing;
                                else
                                    dly_ac <= crossing;
                            end
                            done <= 1'b1;
                            state <= IDLE;
                        end

                    default: state <= IDLE;
                endcase
            end
        end
endmodule
