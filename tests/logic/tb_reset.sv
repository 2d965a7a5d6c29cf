// Reset test: every input driven, every output bit checked for X and Z while reset is held, after the
// release, and around a reset asserted in the middle of a training run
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

    // Every output is zero while reset is held. reg_addr rests on STATUS, so reg_rdata shows it.
    localparam logic [144:0] RESET_VALUE = '0;

    // bits that were ever X or Z, or off their reset value while held, one mask per phase
    logic [144:0] unknown_held = '0;
    logic [144:0] unknown_released = '0;
    logic [144:0] unknown_mid_held = '0;
    logic [144:0] unknown_mid_released = '0;
    logic [144:0] wrong_held = '0;
    logic [144:0] wrong_mid_held = '0;
    integer training_errors = 0;

    task automatic check(input integer cycles, inout logic [144:0] unknown);
        repeat (cycles) begin
            @(negedge ck250);
            for (int i = 0; i < $bits(outputs); i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
        end
    endtask

    task automatic check_held(input integer cycles, inout logic [144:0] unknown, inout logic [144:0] wrong);
        repeat (cycles) begin
            @(negedge ck250);
            for (int i = 0; i < $bits(outputs); i++) begin
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
                if (outputs[i] !== RESET_VALUE[i])
                    wrong[i] = 1'b1;
            end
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

    task automatic read(input logic [5:0] address, output logic [31:0] data);
        @(negedge ck125);
        reg_addr = address;
        @(negedge ck125);
        @(negedge ck125);
        data = reg_rdata;
        reg_addr = 6'h04;
    endtask

    logic [31:0] value;
    integer waited;

    initial begin
        // reset held while the clocks run
        repeat (4) @(negedge ck125);
        check_held(8, unknown_held, wrong_held);
        cal_res = 1'b1;
        repeat (4) @(negedge ck125);
        rst_n = 1'b1;
        check(64, unknown_released);

        // each mode after the release
        write(6'h00, 32'h0000_1002);
        check(400, unknown_released);
        write(6'h00, 32'h0000_0003);
        check(64, unknown_released);
        write(6'h00, 32'h0000_0004);
        check(64, unknown_released);
        zcal_out = 1'b1;
        write(6'h00, 32'h0000_1001);
        check(400, unknown_released);
        write(6'h00, 32'h0000_0000);
        check(16, unknown_released);

        // Training with CAL_RES high steps dly_b. Reset is asserted between clock edges once dly_b
        // reaches 4, and released again at a ck125 falling edge.
        zcal_out = 1'b0;
        write(6'h00, 32'h0000_1002);
        waited = 0;
        while (dly_b < 6'd4 && waited < 2000) begin
            @(negedge ck125);
            waited++;
        end
        if (dly_b < 6'd4 || reg_rdata[5] !== 1'b1)
            training_errors++;
        @(posedge ck125);
        #1 rst_n = 1'b0;
        check_held(16, unknown_mid_held, wrong_mid_held);
        @(negedge ck125);
        rst_n = 1'b1;

        // training must stay stopped with the codes at their reset values
        repeat (300) begin
            check(2, unknown_mid_released);
            if (dly_ac !== 6'd0 || dly_b !== 6'd0 || reg_rdata[5:2] !== 4'd0)
                training_errors++;
        end
        read(6'h00, value);
        if (value[2:0] !== 3'd0)
            training_errors++;
        read(6'h0c, value);
        if (value !== 32'd0)
            training_errors++;
        check(16, unknown_mid_released);

        $display("reset_output_bits = %0d", $bits(outputs));
        $display("reset_unknown_held = %0d", $countones(unknown_held));
        $display("reset_wrong_held = %0d", $countones(wrong_held));
        $display("reset_unknown_released = %0d", $countones(unknown_released));
        $display("reset_unknown_mid_held = %0d", $countones(unknown_mid_held));
        $display("reset_wrong_mid_held = %0d", $countones(wrong_mid_held));
        $display("reset_unknown_mid_released = %0d", $countones(unknown_mid_released));
        $display("reset_training_errors = %0d", training_errors);
        $display("reset_unknown_outputs = %0d",
                 $countones(unknown_held | unknown_released | unknown_mid_held | unknown_mid_released));
        $finish;
    end
endmodule
