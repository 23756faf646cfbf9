// ============================================================================
// regs.sv  register block on the clk_log bus
// ============================================================================

module regs (
  input  logic        clk,
  input  logic        rst_n,

  // Bus
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  input  logic        reg_read,
  output logic [15:0] reg_rdata,

  // Control
  output logic        run,
  output logic        restart,
  output logic        high_only,
  output logic        no_centre,
  output logic [1:0]  ki_slow,
  output logic [3:0]  blank_time,
  output logic [5:0]  threshold,
  output logic [1:0]  leak,
  output logic [4:0]  run_limit,
  output logic [7:0]  qualify,
  output logic [7:0]  still,
  output logic [10:0] window_half,
  output logic [3:0]  band_units,
  output logic [3:0]  centre_limit,

  // Status
  input  logic        locked,
  input  logic        fail,
  input  logic        gear,
  input  logic        en,
  input  logic [3:0]  state_code,
  input  logic [1:0]  fail_cause,
  input  logic [3:0]  searches,
  input  logic [5:0]  coarse,
  input  logic        centred,
  input  logic        centred_faster,
  input  logic [14:0] word,
  input  logic [12:0] count,
  input  logic        no_count
);

  // ==========================================================================
  // Map
  // ==========================================================================

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS  = 4'h1;
  localparam logic [3:0] BAND    = 4'h2;
  localparam logic [3:0] WORD    = 4'h3;
  localparam logic [3:0] GEAR    = 4'h4;
  localparam logic [3:0] LOCK    = 4'h5;
  localparam logic [3:0] QUALIFY = 4'h6;
  localparam logic [3:0] WINDOW  = 4'h7;
  localparam logic [3:0] CENTRE  = 4'h8;
  localparam logic [3:0] COUNT   = 4'h9;

  // ==========================================================================
  // Writes
  // ==========================================================================

  // Settings written out of range are held at the nearest end
  function automatic logic [7:0] clamp(input logic [7:0] value, input logic [7:0] low,
                                       input logic [7:0] high);
    return (value < low) ? low : (value > high) ? high : value;
  endfunction

  // W is even, so its lowest bit is dropped
  logic [10:0] half_written;
  assign half_written = (reg_wdata[11:0] < 12'd128)  ? 11'd64
                      : (reg_wdata[11:0] > 12'd2048) ? 11'd1024
                      : reg_wdata[11:1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run          <= 1'b1;
      restart      <= 1'b0;
      high_only    <= 1'b0;
      no_centre    <= 1'b0;
      ki_slow      <= 2'd0;
      blank_time   <= 4'd8;
      threshold    <= 6'd32;
      leak         <= 2'd1;
      run_limit    <= 5'd16;
      qualify      <= 8'd16;
      still        <= 8'd64;
      window_half  <= 11'd256;
      band_units   <= 4'd8;
      centre_limit <= 4'd7;
    end else begin
      restart <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          CONTROL: begin
            run       <= reg_wdata[0];
            high_only <= reg_wdata[1];
            no_centre <= reg_wdata[2];
            restart   <= reg_wdata[3];
          end
          GEAR: begin
            ki_slow    <= 2'(clamp({4'h0, reg_wdata[3:0]}, 8'd0, 8'd3));
            blank_time <= 4'(clamp({4'h0, reg_wdata[7:4]}, 8'd1, 8'd15));
          end
          LOCK: begin
            threshold <= 6'(clamp({2'b00, reg_wdata[5:0]}, 8'd8, 8'd63));
            leak      <= 2'(clamp({6'b0, reg_wdata[7:6]}, 8'd1, 8'd3));
            run_limit <= 5'(clamp({3'b000, reg_wdata[12:8]}, 8'd4, 8'd31));
          end
          QUALIFY: begin
            qualify <= clamp(reg_wdata[7:0], 8'd8, 8'd255);
            still   <= clamp(reg_wdata[15:8], 8'd4, 8'd255);
          end
          WINDOW:
            window_half <= half_written;
          CENTRE: begin
            band_units   <= 4'(clamp({4'h0, reg_wdata[3:0]}, 8'd1, 8'd15));
            centre_limit <= 4'(clamp({4'h0, reg_wdata[11:8]}, 8'd2, 8'd15));
          end
          default: ;
        endcase
      end
    end
  end

  // ==========================================================================
  // Reads
  // ==========================================================================

  logic [15:0] selected;

  always_comb begin
    case (reg_addr)
      CONTROL: selected = {12'h000, 1'b0, no_centre, high_only, run};
      STATUS:  selected = {searches, 2'b00, fail_cause, state_code, en, gear, fail, locked};
      BAND:    selected = {6'b0, centred_faster, centred, 2'b00, coarse};
      WORD:    selected = {1'b0, word};
      GEAR:    selected = {8'h00, blank_time, 2'b00, ki_slow};
      LOCK:    selected = {3'b000, run_limit, leak, threshold};
      QUALIFY: selected = {still, qualify};
      WINDOW:  selected = {4'h0, window_half, 1'b0};
      CENTRE:  selected = {4'h0, centre_limit, 4'h0, band_units};
      COUNT:   selected = {no_count, 2'b00, count};
      default: selected = 16'h0000;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= '0;
    else if (reg_read)
      reg_rdata <= selected;

endmodule
