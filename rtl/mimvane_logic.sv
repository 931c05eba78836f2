`timescale 1ns / 1ps

// Control logic of the PLL. It holds the reset synchronisers, the DIV
// frequency counter, the reference watchdog, the calibration sequencer
// with its DTC tracker, and the register block. Everything but the counter
// and the watchdog's DIV side runs on clkh, and register writes land on
// clkh's rising edge.
module mimvane_logic #(
    parameter int TrackThreshold = 4096,
    parameter int RunLimit = 256
) (
    input  logic       clkh,
    input  logic       div,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [2:0] reg_addr,
    // No register uses bits 7:6.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic [4:0] trim,
    output logic [5:0] dtc,
    output logic [3:0] cmp_trim,
    output logic       inj_en,
    output logic       sw,
    output logic       tie,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

  localparam logic [2:0] AddrControl = 3'd0;
  localparam logic [2:0] AddrBand = 3'd1;
  localparam logic [2:0] AddrTrim = 3'd2;
  localparam logic [2:0] AddrDtc = 3'd3;
  localparam logic [2:0] AddrCmpTrim = 3'd4;
  localparam logic [2:0] AddrStatus = 3'd5;
  localparam logic [2:0] AddrCount = 3'd6;

  logic       clkh_rst_n;
  logic       div_rst_n;
  logic       reference_lost;
  logic       window_restart;
  logic       window_continuous;
  logic [7:0] window_count;
  logic       window_valid;
  logic [4:0] control;
  logic [4:0] state_code;

  // resets
  reset_synchroniser clkh_reset (
      .clock     (clkh),
      .rst_n     (rst_n),
      .rst_sync_n(clkh_rst_n)
  );

  reset_synchroniser #(
      .FallingEdge(1'b1)
  ) div_reset (
      .clock     (div),
      .rst_n     (rst_n),
      .rst_sync_n(div_rst_n)
  );

  frequency_counter counter (
      .clkh       (clkh),
      .clkh_rst_n (clkh_rst_n),
      .div        (div),
      .div_rst_n  (div_rst_n),
      .restart    (window_restart),
      .continuous (window_continuous),
      .count      (window_count),
      .valid      (window_valid)
  );

  reference_watchdog watchdog (
      .clkh      (clkh),
      .clkh_rst_n(clkh_rst_n),
      .div       (div),
      .div_rst_n (div_rst_n),
      .lost_clkh (reference_lost)
  );

  // control register
  // bit 0 enable, 1 injection, 2 calibration, 3 tracking, 4 code override
  always_ff @(posedge clkh or negedge clkh_rst_n)
    if (!clkh_rst_n) control <= 5'b01111;
    else if (reg_we && reg_addr == AddrControl) control <= reg_wdata[4:0];

  calibration_sequencer #(
      .TrackThreshold(TrackThreshold),
      .RunLimit      (RunLimit)
  ) sequencer (
      .clkh              (clkh),
      .rst_n             (clkh_rst_n),
      .enable            (control[0]),
      .injection_enable  (control[1]),
      .calibration_enable(control[2]),
      .tracking_enable   (control[3]),
      .override          (control[4]),
      .cmp               (cmp),
      .reference_lost    (reference_lost),
      .window_count      (window_count),
      .window_valid      (window_valid),
      .window_restart    (window_restart),
      .window_continuous (window_continuous),
      .write_band        (reg_we && reg_addr == AddrBand),
      .write_trim        (reg_we && reg_addr == AddrTrim),
      .write_dtc         (reg_we && reg_addr == AddrDtc),
      .write_cmp_trim    (reg_we && reg_addr == AddrCmpTrim),
      .write_data        (reg_wdata[5:0]),
      .band              (band),
      .trim              (trim),
      .dtc               (dtc),
      .cmp_trim          (cmp_trim),
      .inj_en            (inj_en),
      .sw                (sw),
      .tie               (tie),
      .lock              (lock),
      .lol               (lol),
      .cal_fail          (cal_fail),
      .state_code        (state_code)
  );

  // register read
  always_comb begin
    case (reg_addr)
      AddrControl: reg_rdata = {3'b000, control};
      AddrBand:    reg_rdata = {4'b0000, band};
      AddrTrim:    reg_rdata = {3'b000, trim};
      AddrDtc:     reg_rdata = {2'b00, dtc};
      AddrCmpTrim: reg_rdata = {4'b0000, cmp_trim};
      AddrStatus:  reg_rdata = {state_code, cal_fail, lol, lock};
      AddrCount:   reg_rdata = window_count;
      default:     reg_rdata = 8'h00;
    endcase
  end

endmodule
