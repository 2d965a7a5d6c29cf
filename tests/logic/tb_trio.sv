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

    trio_tx_ctrl dut (.*);
endmodule
