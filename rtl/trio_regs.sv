// Register bank on ck125: CTRL, STATUS, ZCODE, DCODE, PRESET and TIMING
module trio_regs (
    input  logic ck,
    input  logic rst_n,
    input  logic [5:0] reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic reg_we,
    output logic [31:0] reg_rdata,

    output logic [2:0] mode,
    output logic [2:0] prbs_sel,
    output logic [1:0] preset_sel,
    output logic start,
    output logic [5:0] alpha_short,
    output logic [5:0] alpha_long,
    output logic [5:0] alpha_register,
    output logic [7:0] cycles_per_step,
    output logic [3:0] samples,
    output logic [7:0] settle,
    output logic [5:0] timeout_train,
    output logic [5:0] timeout_zcal,

    input  logic [5:0] status,
    input  logic [6:0] zcode_pu,
    input  logic [6:0] zcode_pd,
    input  logic [5:0] dly_ac,
    input  logic [5:0] dly_b,
    output logic zcode_write,
    output logic dcode_write
);
    localparam logic [5:0] ADDR_CTRL = 6'h00;
    localparam logic [5:0] ADDR_STATUS = 6'h04;
    localparam logic [5:0] ADDR_ZCODE = 6'h08;
    localparam logic [5:0] ADDR_DCODE = 6'h0c;
    localparam logic [5:0] ADDR_PRESET = 6'h10;
    localparam logic [5:0] ADDR_TIMING = 6'h14;

    localparam logic [2:0] MODE_OFF = 3'd0;
    localparam logic [2:0] MODE_HS_PRBS = 3'd3;
    localparam logic [2:0] MODE_HS_DATA = 3'd4;

    logic high_speed;

    assign high_speed = mode == MODE_HS_PRBS || mode == MODE_HS_DATA;

    // code overrides are taken in OFF only, and refused in every other mode
    assign zcode_write = reg_we && reg_addr == ADDR_ZCODE && mode == MODE_OFF;
    assign dcode_write = reg_we && reg_addr == ADDR_DCODE && mode == MODE_OFF;

    // writes
    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            mode <= MODE_OFF;
            prbs_sel <= 3'd0;
            preset_sel <= 2'd1;
            start <= 1'b0;
            alpha_short <= 6'd6;
            alpha_long <= 6'd13;
            alpha_register <= 6'd0;
            cycles_per_step <= 8'd64;
            samples <= 4'd5;
            settle <= 8'd128;
            timeout_train <= 6'd4;
            timeout_zcal <= 6'd20;
        end else begin
            start <= 1'b0;
            if (reg_we)
                case (reg_addr)
                    // The preset reaches the driver only while the codes follow the pipeline, so
                    // preset_sel and PRESET are refused in HS. A CTRL write that enters HS from OFF,
                    // ZCAL or TRAIN still takes its preset_sel.
                    ADDR_CTRL: begin
                        mode <= (reg_wdata[2:0] <= 3'd4) ? reg_wdata[2:0] : MODE_OFF;
                        prbs_sel <= (reg_wdata[6:4] <= 3'd4) ? reg_wdata[6:4] : 3'd0;
                        if (!high_speed)
                            preset_sel <= (reg_wdata[9:8] <= 2'd2) ? reg_wdata[9:8] : 2'd1;
                        start <= reg_wdata[12];
                    end
                    ADDR_PRESET:
                        if (!high_speed) begin
                            alpha_short <= reg_wdata[5:0];
                            alpha_long <= reg_wdata[13:8];
                            alpha_register <= reg_wdata[21:16];
                        end
                    ADDR_TIMING: begin
                        cycles_per_step <= reg_wdata[7:0];
                        samples <= reg_wdata[11:8];
                        settle <= reg_wdata[19:12];
                        timeout_train <= reg_wdata[25:20];
                        timeout_zcal <= reg_wdata[31:26];
                    end
                    default: ;
                endcase
        end

    // reads, one cycle after the address
    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else
            case (reg_addr)
                ADDR_CTRL:   reg_rdata <= {22'd0, preset_sel, 1'b0, prbs_sel, 1'b0, mode};
                ADDR_STATUS: reg_rdata <= {26'd0, status};
                ADDR_ZCODE:  reg_rdata <= {17'd0, zcode_pd, 1'b0, zcode_pu};
                ADDR_DCODE:  reg_rdata <= {18'd0, dly_b, 2'd0, dly_ac};
                ADDR_PRESET: reg_rdata <= {10'd0, alpha_register, 2'd0, alpha_long, 2'd0, alpha_short};
                ADDR_TIMING: reg_rdata <= {timeout_zcal, timeout_train, settle, samples, cycles_per_step};
                default:     reg_rdata <= '0;
            endcase
endmodule
