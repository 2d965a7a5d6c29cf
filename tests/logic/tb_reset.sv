// Reset test: every input driven, reset held, then every output bit checked for X and Z
`timescale 1ns/1ps
module tb_reset;
    logic ck125 = 1'b0;
    logic ck250 = 1'b0;
    logic rst_n = 1'b0;
    logic [5:0] reg_addr = 6'h04;
    logic [31:0] reg_wdata = 32'h0000_0000;
    logic reg_we = 1'b0;
    logic [31:0] reg_rdata;
    logic [59:0] sym_in = 60'h0123_4567_89ab_cde;
    logic sym_valid = 1'b1;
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

    wire [144:0] outputs = {reg_rdata, rail_a_up, rail_a_dn, rail_b_up, rail_b_dn, rail_c_up, rail_c_dn,
                            dly_ac, dly_b, main_pu, main_pd, post_pu, post_pd,
                            zcal_en, zcal_sel_pd, zcal_swap, zcal_pu, zcal_pd};
    logic [144:0] unknown = '0;

    // every bit that is ever X or Z after the release counts once
    task automatic check(input integer cycles);
        repeat (cycles) begin
            @(negedge ck250);
            for (int i = 0; i < $bits(outputs); i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
        end
    endtask

    task automatic write(input logic [5:0] address, input logic [31:0] data);
        @(negedge ck125);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ck125);
        reg_we = 1'b0;
        reg_addr = 6'h04;
    endtask

    initial begin
        repeat (8) @(negedge ck125);
        cal_res = 1'b1;
        repeat (4) @(negedge ck125);
        rst_n = 1'b1;
        check(64);

        // each mode after the release
        write(6'h00, 32'h0000_1002);
        check(400);
        write(6'h00, 32'h0000_0003);
        check(64);
        write(6'h00, 32'h0000_0004);
        check(64);
        zcal_out = 1'b1;
        write(6'h00, 32'h0000_1001);
        check(400);
        write(6'h00, 32'h0000_0000);
        check(16);

        $display("reset_output_bits = %0d", $bits(outputs));
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end
endmodule
