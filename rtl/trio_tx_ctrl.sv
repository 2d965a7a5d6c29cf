// Control logic of the trio transmitter lane. On ck125 it builds 20-symbol words from the PRBS
// generator, the link layer or the toggle pattern, encodes them into wire states and hands them to
// the 2:1 stage, which launches 10-bit rail words on ck250 with rail bit 0 the earliest symbol.
// It also runs skew training and the impedance loop, and holds the delay and driver codes. They
// change only in OFF, ZCAL and TRAIN, except that the driver codes follow the de-emphasis pipeline
// for its depth after every entry to HS, so that a code or preset written just before reaches them.
module trio_tx_ctrl (
    input  logic ck125,
    input  logic ck250,
    input  logic rst_n,

    input  logic [5:0] reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic reg_we,
    output logic [31:0] reg_rdata,

    input  logic [59:0] sym_in,
    input  logic sym_valid,

    input  logic cal_res,
    input  logic zcal_out,

    output logic [9:0] rail_a_up,
    output logic [9:0] rail_a_dn,
    output logic [9:0] rail_b_up,
    output logic [9:0] rail_b_dn,
    output logic [9:0] rail_c_up,
    output logic [9:0] rail_c_dn,

    output logic [5:0] dly_ac,
    output logic [5:0] dly_b,

    output logic [6:0] main_pu,
    output logic [6:0] main_pd,
    output logic [4:0] post_pu,
    output logic [4:0] post_pd,

    output logic zcal_en,
    output logic zcal_sel_pd,
    output logic zcal_swap,
    output logic [6:0] zcal_pu,
    output logic [6:0] zcal_pd
);
    localparam logic [2:0] MODE_OFF = 3'd0;
    localparam logic [2:0] MODE_ZCAL = 3'd1;
    localparam logic [2:0] MODE_TRAIN = 3'd2;
    localparam logic [2:0] MODE_HS_PRBS = 3'd3;
    localparam logic [2:0] MODE_HS_DATA = 3'd4;

    localparam logic [1:0] KIND_ZERO = 2'd0;
    localparam logic [1:0] KIND_TOGGLE = 2'd1;
    localparam logic [1:0] KIND_SYMBOLS = 2'd2;

    // resets
    logic rst125_n;
    logic rst250_n;

    trio_reset_sync u_reset125 (.ck(ck125), .rst_n, .rst_sync_n(rst125_n));
    trio_reset_sync u_reset250 (.ck(ck250), .rst_n, .rst_sync_n(rst250_n));

    // far-end and replica comparator inputs
    logic cal_res_sync;
    logic zcal_out_sync;

    trio_sync2 u_cal_res_sync (.ck(ck125), .rst_n(rst125_n), .d(cal_res), .q(cal_res_sync));
    trio_sync2 u_zcal_out_sync (.ck(ck125), .rst_n(rst125_n), .d(zcal_out), .q(zcal_out_sync));

    // registers
    logic [2:0] mode;
    logic [2:0] prbs_sel;
    logic [1:0] preset_sel;
    logic start;
    logic [5:0] alpha_short, alpha_long, alpha_register;
    logic [7:0] cycles_per_step;
    logic [3:0] samples;
    logic [7:0] settle;
    logic [5:0] timeout_train, timeout_zcal;
    logic zcode_write, dcode_write;
    logic [6:0] zcode_pu, zcode_pd;
    logic [5:0] status;

    logic train_busy, train_done, train_fail, train_dir;
    logic zcal_busy, zcal_done, zcal_fail;

    assign status = {train_busy | zcal_busy, train_dir, train_fail, train_done, zcal_fail, zcal_done};

    trio_regs u_regs (
        .ck(ck125), .rst_n(rst125_n),
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .mode, .prbs_sel, .preset_sel, .start,
        .alpha_short, .alpha_long, .alpha_register,
        .cycles_per_step, .samples, .settle, .timeout_train, .timeout_zcal,
        .status, .zcode_pu, .zcode_pd, .dly_ac, .dly_b,
        .zcode_write, .dcode_write
    );

    // training
    trio_train u_train (
        .ck(ck125), .rst_n(rst125_n),
        .enable(mode == MODE_TRAIN),
        .start,
        .settle, .cycles_per_step, .samples,
        .timeout(timeout_train),
        .cal_res(cal_res_sync),
        .override(dcode_write),
        .override_ac(reg_wdata[5:0]),
        .override_b(reg_wdata[13:8]),
        .dly_ac, .dly_b,
        .busy(train_busy), .done(train_done), .fail(train_fail), .dir(train_dir)
    );

    // impedance loop
    trio_zcal u_zcal (
        .ck(ck125), .rst_n(rst125_n),
        .enable(mode == MODE_ZCAL),
        .start,
        .cycles_per_step, .samples,
        .timeout(timeout_zcal),
        .zcal_out(zcal_out_sync),
        .override(zcode_write),
        .override_pu(reg_wdata[6:0]),
        .override_pd(reg_wdata[14:8]),
        .zcode_pu, .zcode_pd,
        .zcal_en, .zcal_sel_pd, .zcal_swap, .zcal_pu, .zcal_pd,
        .busy(zcal_busy), .done(zcal_done), .fail(zcal_fail)
    );

    // de-emphasis presets
    logic [5:0] alpha;
    logic [6:0] main_pu_next, main_pd_next;
    logic [4:0] post_pu_next, post_pd_next;

    // The selected preset is registered, because the multiplexer in front of the partial products missed ck125
    // at the slow corner. It costs one cycle of the follow window below.
    always_ff @(posedge ck125 or negedge rst125_n)
        if (!rst125_n)
            alpha <= '0;
        else
            case (preset_sel)
                2'd0:    alpha <= alpha_short;
                2'd2:    alpha <= alpha_register;
                default: alpha <= alpha_long;
            endcase

    trio_deemph u_deemph_pu (.ck(ck125), .rst_n(rst125_n), .units(zcode_pu), .alpha, .main_units(main_pu_next), .post_units(post_pu_next));
    trio_deemph u_deemph_pd (.ck(ck125), .rst_n(rst125_n), .units(zcode_pd), .alpha, .main_units(main_pd_next), .post_units(post_pd_next));

    // Registers from preset_sel to the driver codes: alpha, the three stages of trio_deemph and the
    // codes themselves. ZCODE enters a stage later, so this depth covers both.
    localparam int CODE_PIPELINE_DEPTH = 5;

    logic high_speed;
    logic [$clog2(CODE_PIPELINE_DEPTH + 1) - 1:0] follow;

    assign high_speed = mode == MODE_HS_PRBS || mode == MODE_HS_DATA;

    // Cycles left in which the codes follow the pipeline in HS. The count is full whenever the mode
    // is not HS, so the window starts on the edge that enters HS and runs for the whole depth.
    always_ff @(posedge ck125 or negedge rst125_n)
        if (!rst125_n)
            follow <= CODE_PIPELINE_DEPTH;
        else if (!high_speed)
            follow <= CODE_PIPELINE_DEPTH;
        else if (follow != 0)
            follow <= follow - 1'b1;

    // driver codes, held in HS once the pipeline has drained
    always_ff @(posedge ck125 or negedge rst125_n)
        if (!rst125_n) begin
            main_pu <= '0;
            main_pd <= '0;
            post_pu <= '0;
            post_pd <= '0;
        end else if (!high_speed || follow != 0) begin
            main_pu <= main_pu_next;
            main_pd <= main_pd_next;
            post_pu <= post_pu_next;
            post_pd <= post_pd_next;
        end

    // symbol source
    logic [59:0] prbs_bits;
    logic [59:0] symbols;
    logic [1:0] kind;

    trio_prbs u_prbs (.ck(ck125), .rst_n(rst125_n), .run(mode == MODE_HS_PRBS), .select(prbs_sel), .bits(prbs_bits));

    // A PRBS symbol is three consecutive bits with the earliest as the most significant. With
    // sym_valid low the link layer's word is replaced by symbol 4s, polarity flips, so that two
    // wires still switch every symbol and the far end keeps its clock.
    always_comb begin
        kind = KIND_ZERO;
        symbols = {20{3'd4}};
        case (mode)
            MODE_TRAIN:
                kind = KIND_TOGGLE;
            MODE_HS_PRBS: begin
                kind = KIND_SYMBOLS;
                for (int i = 0; i < 20; i++)
                    symbols[3*i +: 3] = {prbs_bits[3*i], prbs_bits[3*i+1], prbs_bits[3*i+2]};
            end
            MODE_HS_DATA: begin
                kind = KIND_SYMBOLS;
                if (sym_valid)
                    symbols = sym_in;
            end
            default: ;
        endcase
    end

    // encoder and 2:1 stage
    logic [19:0] word_a_up, word_a_dn, word_b_up, word_b_dn, word_c_up, word_c_dn;

    trio_encoder u_encoder (
        .ck(ck125), .rst_n(rst125_n),
        .kind, .symbols,
        .a_up(word_a_up), .a_dn(word_a_dn),
        .b_up(word_b_up), .b_dn(word_b_dn),
        .c_up(word_c_up), .c_dn(word_c_dn)
    );

    trio_mux2 u_mux2 (
        .ck125, .ck250, .rst125_n, .rst250_n,
        .a_up(word_a_up), .a_dn(word_a_dn),
        .b_up(word_b_up), .b_dn(word_b_dn),
        .c_up(word_c_up), .c_dn(word_c_dn),
        .rail_a_up, .rail_a_dn, .rail_b_up, .rail_b_dn, .rail_c_up, .rail_c_dn
    );
endmodule
