// Register block, synchronous writes and combinational reads.

module pll_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_wr,
    output logic [7:0]  reg_rdata,

    output logic        restart,
    output logic        band_manual,
    output logic        code_manual,
    output logic [2:0]  manual_band,
    output logic [4:0]  manual_code,
    output logic [2:0]  preset_band,
    output logic [7:0]  cal_target,
    output logic [3:0]  cal_window_log2,
    output logic [7:0]  band_offset,

    input  logic        lock,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [3:0]  fail_cause,
    input  logic [2:0]  band,
    input  logic [4:0]  ip_code,
    input  logic [15:0] count,
    input  logic [9:0]  scaled
);

    // addresses
    localparam logic [3:0] AddrControl    = 4'h0;
    localparam logic [3:0] AddrStatus     = 4'h1;
    localparam logic [3:0] AddrFailCause  = 4'h2;
    localparam logic [3:0] AddrBand       = 4'h3;
    localparam logic [3:0] AddrCode       = 4'h4;
    localparam logic [3:0] AddrManualBand = 4'h5;
    localparam logic [3:0] AddrManualCode = 4'h6;
    localparam logic [3:0] AddrPresetBand = 4'h7;
    localparam logic [3:0] AddrCalTarget  = 4'h8;
    localparam logic [3:0] AddrCalWindow  = 4'h9;
    localparam logic [3:0] AddrBandOffset = 4'ha;
    localparam logic [3:0] AddrCountLow   = 4'hb;
    localparam logic [3:0] AddrCountHigh  = 4'hc;
    localparam logic [3:0] AddrScaled     = 4'hd;

    // reset values
    localparam logic [2:0] ResetManualBand = 3'd4;
    localparam logic [4:0] ResetManualCode = 5'd19;
    localparam logic [2:0] ResetPresetBand = 3'd4;
    // 2 W (0.70 GHz x 0.0399) / 7.2 GHz at W = 2^14, with the calibration fraction of cpp as
    // measured at code 19 at tt
    localparam logic [7:0] ResetCalTarget  = 8'd127;
    localparam logic [3:0] ResetCalWindow  = 4'd14;
    // half a band step of 1.0 to 1.5% at 180 counts
    localparam logic [7:0] ResetBandOffset = 8'd1;

    logic       write_control;
    logic [7:0] count_low;
    logic [7:0] count_high;
    logic [7:0] scaled_count;

    assign write_control = reg_wr && reg_addr == AddrControl;
    assign count_low     = count[7:0];
    assign count_high    = count[15:8];
    assign scaled_count  = scaled[9:8] != 2'b00 ? 8'hff : scaled[7:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart         <= 1'b0;
            band_manual     <= 1'b0;
            code_manual     <= 1'b0;
            manual_band     <= ResetManualBand;
            manual_code     <= ResetManualCode;
            preset_band     <= ResetPresetBand;
            cal_target      <= ResetCalTarget;
            cal_window_log2 <= ResetCalWindow;
            band_offset     <= ResetBandOffset;
        end else begin
            restart <= write_control && reg_wdata[0];
            if (write_control) begin
                band_manual <= reg_wdata[1];
                code_manual <= reg_wdata[2];
            end
            if (reg_wr) begin
                case (reg_addr)
                    AddrManualBand: manual_band     <= reg_wdata[2:0];
                    AddrManualCode: manual_code     <= reg_wdata[4:0];
                    AddrPresetBand: preset_band     <= reg_wdata[2:0];
                    AddrCalTarget:  cal_target      <= reg_wdata;
                    AddrCalWindow:  cal_window_log2 <= reg_wdata[3:0];
                    AddrBandOffset: band_offset     <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (reg_addr)
            AddrControl:    reg_rdata = {5'd0, code_manual, band_manual, 1'b0};
            AddrStatus:     reg_rdata = {state, 2'b00, cal_fail, lock};
            AddrFailCause:  reg_rdata = {4'd0, fail_cause};
            AddrBand:       reg_rdata = {5'd0, band};
            AddrCode:       reg_rdata = {3'd0, ip_code};
            AddrManualBand: reg_rdata = {5'd0, manual_band};
            AddrManualCode: reg_rdata = {3'd0, manual_code};
            AddrPresetBand: reg_rdata = {5'd0, preset_band};
            AddrCalTarget:  reg_rdata = cal_target;
            AddrCalWindow:  reg_rdata = {4'd0, cal_window_log2};
            AddrBandOffset: reg_rdata = band_offset;
            AddrCountLow:   reg_rdata = count_low;
            AddrCountHigh:  reg_rdata = count_high;
            AddrScaled:     reg_rdata = scaled_count;
            default:        reg_rdata = 8'h00;
        endcase
    end

endmodule
