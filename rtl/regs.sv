// Control, status, calibration and table registers on the 16-bit port.
// An access is taken at a rising clock edge with valid high. A write lands at
// that edge, and a read loads rdata there, which then holds until the next
// read. Unused addresses read as zero and writes to them are dropped. While
// restoring, the calibration registers and the table entry at table_select
// take writes too: r, c and the spacing load at once, the entry's fraction,
// Kp and Ki are staged, and a write of TABLE_CODES stores the whole entry.
module regs (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              valid,
  input  logic              write,
  input  logic [4:0]        addr,
  input  logic [15:0]       wdata,
  output logic [15:0]       rdata,

  // control
  output logic [2:0]        point,
  output logic              dither_enable,
  output logic              sd_enable,
  output logic              design_gains,
  output logic              gate_open,
  output logic              fill,
  output logic              recalibrate,
  output logic [2:0]        table_select,

  // restore of saved calibration and table entries
  input  logic              restoring,
  output logic              load_r,
  output logic              load_c,
  output logic              load_spacing,
  output logic              load_entry,
  output logic [15:0]       load_data,
  output logic [4:0]        entry_coarse,
  output logic [27:0]       entry_acc,
  output logic [19:0]       entry_kp,
  output logic [19:0]       entry_ki,

  // status
  input  logic              lock,
  input  logic              cal_fail,
  input  logic              gate,
  input  logic              busy,
  input  logic              boost,
  input  logic              filling,
  input  logic              band_fail,
  input  logic              gain_fail,
  input  logic              lock_fail,
  input  logic [2:0]        live_point,
  input  logic [3:0]        state_code,
  input  logic [4:0]        coarse,
  input  logic [7:0]        fine,

  // calibration
  input  logic [4:0]        band,
  input  logic [11:0]       search_count,
  input  logic [11:0]       count_low,
  input  logic [11:0]       count_high,
  input  logic [7:0]        step_low,
  input  logic [11:0]       step_count_low,
  input  logic [11:0]       step_count_high,
  input  logic signed [10:0] preset,
  input  logic [13:0]       hits,
  input  logic [10:0]       samples,
  input  logic [15:0]       r_cal,
  input  logic [15:0]       c_cal,
  input  logic [8:0]        spacing,
  input  logic [19:0]       kp,
  input  logic [19:0]       ki,

  // table entry at table_select
  input  logic              table_valid,
  input  logic [4:0]        table_coarse,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [27:0]       table_acc,  // read to 1/4096 of a code
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic [19:0]       table_kp,
  input  logic [19:0]       table_ki
);

  // address map
  localparam logic [4:0] CONTROL       = 5'h00;
  localparam logic [4:0] STATUS        = 5'h01;
  localparam logic [4:0] CODES         = 5'h02;
  localparam logic [4:0] BAND          = 5'h03;
  localparam logic [4:0] SEARCH_COUNT  = 5'h04;
  localparam logic [4:0] COUNT_LOW     = 5'h05;
  localparam logic [4:0] COUNT_HIGH    = 5'h06;
  localparam logic [4:0] PRESET        = 5'h07;
  localparam logic [4:0] TDC_HITS      = 5'h08;
  localparam logic [4:0] TDC_SAMPLES   = 5'h09;
  localparam logic [4:0] R_CAL         = 5'h0A;
  localparam logic [4:0] C_CAL         = 5'h0B;
  localparam logic [4:0] SPACING       = 5'h0C;
  localparam logic [4:0] KP_LOW        = 5'h0D;
  localparam logic [4:0] KP_HIGH       = 5'h0E;
  localparam logic [4:0] KI_LOW        = 5'h0F;
  localparam logic [4:0] KI_HIGH       = 5'h10;
  localparam logic [4:0] TABLE_SELECT  = 5'h11;
  localparam logic [4:0] TABLE_CODES   = 5'h12;
  localparam logic [4:0] TABLE_ACC     = 5'h13;
  localparam logic [4:0] TABLE_KP_LOW  = 5'h14;
  localparam logic [4:0] TABLE_KP_HIGH = 5'h15;
  localparam logic [4:0] TABLE_KI_LOW  = 5'h16;
  localparam logic [4:0] TABLE_KI_HIGH = 5'h17;
  localparam logic [4:0] STEP_CODE     = 5'h18;
  localparam logic [4:0] STEP_LOW      = 5'h19;
  localparam logic [4:0] STEP_HIGH     = 5'h1A;

  localparam logic [2:0] RESET_POINT = 3'd5;  // N = 10, 1.0 GHz

  logic writing, reading;
  assign writing = valid && write;
  assign reading = valid && !write;

  // control
  // A point above 5 is not a DVFS point, so such a write leaves the point as
  // it was and still takes the other fields.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      point         <= RESET_POINT;
      dither_enable <= 1'b1;
      sd_enable     <= 1'b1;
      design_gains  <= 1'b0;
      gate_open     <= 1'b0;
      fill          <= 1'b0;
      recalibrate   <= 1'b0;
      table_select  <= '0;
    end else begin
      fill        <= writing && addr == CONTROL && wdata[8];
      recalibrate <= writing && addr == CONTROL && wdata[9];
      if (writing && addr == CONTROL) begin
        if (wdata[2:0] <= 3'd5)
          point <= wdata[2:0];
        dither_enable <= wdata[3];
        sd_enable     <= wdata[4];
        design_gains  <= wdata[5];
        gate_open     <= wdata[6];
      end
      if (writing && addr == TABLE_SELECT)
        table_select <= wdata[2:0];
    end

  // restore
  // The staged fields are plain registers, so an entry can be written in any
  // order as long as TABLE_CODES comes last.
  logic restore_write;
  logic [15:0] stage_fraction;
  logic [19:0] stage_kp, stage_ki;

  assign restore_write = writing && restoring;
  assign load_r        = restore_write && addr == R_CAL;
  assign load_c        = restore_write && addr == C_CAL;
  assign load_spacing  = restore_write && addr == SPACING;
  assign load_entry    = restore_write && addr == TABLE_CODES;
  assign load_data     = wdata;
  assign entry_coarse  = wdata[12:8];
  assign entry_acc     = {wdata[7:0], stage_fraction, 4'd0};
  assign entry_kp      = stage_kp;
  assign entry_ki      = stage_ki;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage_fraction <= '0;
      stage_kp       <= '0;
      stage_ki       <= '0;
    end else if (restore_write)
      case (addr)
        TABLE_ACC:     stage_fraction <= wdata;
        TABLE_KP_LOW:  stage_kp[15:0] <= wdata;
        TABLE_KP_HIGH: stage_kp[19:16] <= wdata[3:0];
        TABLE_KI_LOW:  stage_ki[15:0] <= wdata;
        TABLE_KI_HIGH: stage_ki[19:16] <= wdata[3:0];
        default: ;
      endcase

  // read mux
  logic [15:0] selected;
  logic [3:0]  kp_high, ki_high, table_kp_high, table_ki_high;
  logic [7:0]  table_code;
  logic [15:0] kp_low, ki_low, table_kp_low, table_ki_low, table_fraction;

  assign {kp_high, kp_low} = kp;
  assign {ki_high, ki_low} = ki;
  assign {table_kp_high, table_kp_low} = table_kp;
  assign {table_ki_high, table_ki_low} = table_ki;
  assign table_code = table_acc[27:20];
  assign table_fraction = table_acc[19:4];

  always_comb
    case (addr)
      CONTROL:       selected = {9'd0, gate_open, design_gains, sd_enable, dither_enable, point};
      STATUS:        selected = {state_code, live_point, boost, lock_fail, gain_fail, band_fail, filling, busy, gate, cal_fail, lock};
      CODES:         selected = {3'd0, coarse, fine};
      BAND:          selected = {11'd0, band};
      SEARCH_COUNT:  selected = {4'd0, search_count};
      COUNT_LOW:     selected = {4'd0, count_low};
      COUNT_HIGH:    selected = {4'd0, count_high};
      PRESET:        selected = 16'(preset);
      TDC_HITS:      selected = {2'd0, hits};
      TDC_SAMPLES:   selected = {5'd0, samples};
      R_CAL:         selected = r_cal;
      C_CAL:         selected = c_cal;
      SPACING:       selected = {7'd0, spacing};
      KP_LOW:        selected = kp_low;
      KP_HIGH:       selected = {12'd0, kp_high};
      KI_LOW:        selected = ki_low;
      KI_HIGH:       selected = {12'd0, ki_high};
      TABLE_SELECT:  selected = {13'd0, table_select};
      TABLE_CODES:   selected = {table_valid, 2'd0, table_coarse, table_code};
      TABLE_ACC:     selected = table_fraction;
      TABLE_KP_LOW:  selected = table_kp_low;
      TABLE_KP_HIGH: selected = {12'd0, table_kp_high};
      TABLE_KI_LOW:  selected = table_ki_low;
      TABLE_KI_HIGH: selected = {12'd0, table_ki_high};
      STEP_CODE:     selected = {8'd0, step_low};
      STEP_LOW:      selected = {4'd0, step_count_low};
      STEP_HIGH:     selected = {4'd0, step_count_high};
      default:       selected = '0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else if (reading)
      rdata <= selected;

endmodule
