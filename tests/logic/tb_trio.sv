// Testbench top for the cocotb runs: both clocks from one process, so their rising edges coincide
`timescale 1ns/1ps
module tb_trio;
    logic ck125 = 1'b0;
    logic ck250 = 1'b0;
    logic rst_n = 1'b0;
    logic [5:0] reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic reg_we = 1'b0;
    logic [31:0] reg_rdata;
    logic [59:0] sym_in = '0;
    logic sym_valid = 1'b0;
    logic cal_res = 1'b0;
    logic zcal_out = 1'b0;
    logic [9:0] rail_a_up, rail_a_dn, rail_b_up, rail_b_dn, rail_c_up, rail_c_dn;
    logic [5:0] dly_ac, dly_b;
    logic [6:0] main_pu, main_pd;
    logic [4:0] post_pu, post_pd;
    logic zcal_en, zcal_sel_pd, zcal_swap;
    logic [6:0] zcal_pu, zcal_pd;

    always begin
        #2 ck250 = !ck250;
        if (ck250)
            ck125 = !ck125;
    end

    // The plant fills this queue and clears the index once a training decision starts, and the queue
    // plays out one bit a ck125 cycle, so that the plant is asked only when a code changes and not
    // every cycle. An index costs Icarus far less than shifting 512 bits every cycle.
    logic [511:0] cal_res_queue = '0;
    logic [8:0] cal_res_next = '0;
    always @(posedge ck125) begin
        cal_res <= cal_res_queue[cal_res_next];
        if (cal_res_next != 9'd511)
            cal_res_next <= cal_res_next + 9'd1;
    end

    // a training decision starts, training ends, or nothing has happened for 2^17 cycles
    logic train_busy_was = 1'b0;
    logic [16:0] train_quiet = '0;
    logic train_wake;
    always @(posedge ck125) begin
        train_busy_was <= dut.u_train.busy;
        train_quiet <= train_wake ? '0 : train_quiet + 17'd1;
    end
    assign train_wake = dut.u_train.go || (train_busy_was && !dut.u_train.busy) || &train_quiet;

    // samples that the training decision took, oldest in the highest bit, and whether it was decided
    logic [15:0] taken = '0;
    logic [4:0] taken_count = '0;
    logic taken_decided = 1'b0;
    always @(posedge ck125)
        if (dut.u_train.u_decide.go) begin
            taken <= '0;
            taken_count <= '0;
            taken_decided <= 1'b0;
        end else if (dut.u_train.u_decide.state == 2'd2) begin
            taken <= {taken[14:0], dut.u_train.u_decide.sample};
            taken_count <= taken_count + 5'd1;
        end else if (dut.u_train.u_decide.done) begin
            taken_decided <= 1'b1;
        end

    trio_tx_ctrl dut (.*);
endmodule
