`timescale 1ns / 1ps

// Counts DIV cycles in a window of WindowCycles clkh cycles (128 reference
// cycles at 64). The window is opened in the clkh domain, reaches the DIV
// domain through one synchroniser clocked on DIV's falling edge, which in
// lock sits half a reference period from clkh's edges, so a locked loop
// counts exactly 128 every time. The count returns with a toggle handshake
// and a tag, so a window cut short by a restart is never reported, and a
// window that gets no answer (DIV stopped) reports a count of zero.
module frequency_counter #(
    parameter int WindowCycles = 64,
    parameter int TimeoutCycles = 16
) (
    input  logic       clkh,
    input  logic       clkh_rst_n,
    input  logic       div,
    input  logic       div_rst_n,
    input  logic       restart,
    input  logic       continuous,
    output logic [7:0] count,
    output logic       valid
);

  typedef enum logic [1:0] {
    Idle,
    Gap,
    Open,
    Collect
  } phase_t;

  phase_t     phase;
  logic [6:0] timer;
  logic       gate;
  logic [1:0] tag;

  logic [7:0] div_count;
  logic [7:0] div_result;
  logic [1:0] div_result_tag;
  logic [1:0] div_tag;
  logic       div_done;
  logic [2:0] div_gate;

  logic [2:0] done_sync;
  logic       answered;

  // clkh side
  // A restart during a window drops the gate for two cycles, which is at
  // least three DIV cycles, so the DIV side always sees the old window
  // close. From idle the gate has been low since the last window closed.
  assign answered = (done_sync[2] != done_sync[1]) && (div_result_tag == tag);

  always_ff @(posedge clkh or negedge clkh_rst_n) begin
    if (!clkh_rst_n) begin
      phase <= Idle;
      timer <= '0;
      gate  <= 1'b0;
      tag   <= '0;
      count <= '0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (phase == Idle && (restart || continuous)) begin
        phase <= Open;
        timer <= 7'(WindowCycles - 1);
        gate  <= 1'b1;
        tag   <= tag + 2'd1;
      end else if (restart) begin
        phase <= Gap;
        timer <= 7'd1;
        gate  <= 1'b0;
        tag   <= tag + 2'd1;
      end else begin
        case (phase)
          Gap: begin
            if (timer == 0) begin
              phase <= Open;
              timer <= 7'(WindowCycles - 1);
              gate  <= 1'b1;
            end else timer <= timer - 7'd1;
          end
          Open: begin
            if (timer == 0) begin
              phase <= Collect;
              timer <= 7'(TimeoutCycles - 1);
              gate  <= 1'b0;
            end else timer <= timer - 7'd1;
          end
          Collect: begin
            if (answered) begin
              phase <= Idle;
              count <= div_result;
              valid <= 1'b1;
            end else if (timer == 0) begin
              phase <= Idle;
              count <= '0;
              valid <= 1'b1;
            end else timer <= timer - 7'd1;
          end
          default: ;
        endcase
      end
    end
  end

  // answer toggle into clkh
  always_ff @(posedge clkh or negedge clkh_rst_n)
    if (!clkh_rst_n) done_sync <= '0;
    else done_sync <= {done_sync[1:0], div_done};

  // DIV side
  // The tag is sampled when the synchronised gate opens, by which time it
  // has been stable for at least one DIV cycle. The result is written on
  // the same edge as the toggle, and the toggle's synchroniser gives it a
  // clkh cycle to settle before it is read.
  always_ff @(negedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      div_gate       <= '0;
      div_count      <= '0;
      div_tag        <= '0;
      div_result     <= '0;
      div_result_tag <= '0;
      div_done       <= 1'b0;
    end else begin
      div_gate <= {div_gate[1:0], gate};
      if (div_gate[1] && !div_gate[2]) begin
        div_count <= 8'd1;
        div_tag   <= tag;
      end else if (div_gate[1] && div_count != 8'd255) div_count <= div_count + 8'd1;
      if (!div_gate[1] && div_gate[2]) begin
        div_result     <= div_count;
        div_result_tag <= div_tag;
        div_done       <= ~div_done;
      end
    end
  end

endmodule
