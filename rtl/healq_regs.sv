// Register block

module healq_regs #(
  parameter logic [5:0]  ERROR_LIMIT_RESET    = 6'd12,
  parameter logic [7:0]  SLOPE_RATIO_RESET    = 8'd62,
  parameter logic [15:0] GAIN_TARGET_RESET    = 16'd7188,
  parameter logic [15:0] AMPLITUDE_WAIT_RESET = 16'd5000
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [2:0]  addr,
  input  logic        write,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,

  output logic        enable,
  output logic        fixed_band,
  output logic        fixed_code,
  output logic        search_request,
  output logic [3:0]  lane_en,
  output logic [2:0]  band_override,
  output logic [2:0]  code_override,
  output logic [5:0]  error_limit,
  output logic [7:0]  slope_ratio,
  output logic [15:0] gain_target,
  output logic [15:0] amplitude_wait,

  input  logic        locked,
  input  logic        searching,
  input  logic        cal_fail,
  input  logic        drift,
  input  logic [2:0]  band,
  input  logic [2:0]  icp,
  input  logic [3:0]  state,
  input  logic [13:0] last_count,
  input  logic [13:0] kvco_count
);

  localparam logic [2:0] CONTROL        = 3'd0;
  localparam logic [2:0] OVERRIDE       = 3'd1;
  localparam logic [2:0] STATUS         = 3'd2;
  localparam logic [2:0] COUNT          = 3'd3;
  localparam logic [2:0] KVCO           = 3'd4;
  localparam logic [2:0] SEARCH_LIMITS  = 3'd5;
  localparam logic [2:0] GAIN_TARGET    = 3'd6;
  localparam logic [2:0] AMPLITUDE_WAIT = 3'd7;

  // Write
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b1;
      fixed_band     <= 1'b0;
      fixed_code     <= 1'b0;
      search_request <= 1'b0;
      lane_en        <= 4'b1111;
      band_override  <= 3'd4;
      code_override  <= 3'd3;
      error_limit    <= ERROR_LIMIT_RESET;
      slope_ratio    <= SLOPE_RATIO_RESET;
      gain_target    <= GAIN_TARGET_RESET;
      amplitude_wait <= AMPLITUDE_WAIT_RESET;
    end else begin
      search_request <= 1'b0;
      if (write) begin
        case (addr)
          CONTROL: begin
            enable         <= wdata[0];
            fixed_band     <= wdata[1];
            fixed_code     <= wdata[2];
            search_request <= wdata[3];
            lane_en        <= wdata[7:4];
          end
          OVERRIDE: begin
            band_override <= wdata[2:0];
            code_override <= wdata[6:4];
          end
          SEARCH_LIMITS: begin
            error_limit <= wdata[5:0];
            slope_ratio <= wdata[15:8];
          end
          GAIN_TARGET:    gain_target    <= wdata;
          AMPLITUDE_WAIT: amplitude_wait <= wdata;
          default: ;
        endcase
      end
    end
  end

  // Read, one cycle after the address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        CONTROL:        rdata <= {8'd0, lane_en, 1'b0, fixed_code, fixed_band, enable};
        OVERRIDE:       rdata <= {9'd0, code_override, 1'b0, band_override};
        STATUS:         rdata <= {state, 1'b0, icp, 1'b0, band, drift, cal_fail, searching, locked};
        COUNT:          rdata <= {2'd0, last_count};
        KVCO:           rdata <= {2'd0, kvco_count};
        SEARCH_LIMITS:  rdata <= {slope_ratio, 2'd0, error_limit};
        GAIN_TARGET:    rdata <= gain_target;
        AMPLITUDE_WAIT: rdata <= amplitude_wait;
        default:        rdata <= '0;
      endcase
    end
  end

endmodule
