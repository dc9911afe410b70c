// Start-up successive-approximation trim of the incalna bias code.
module sar_logic (
  input  logic       clk,
  input  logic       pgood,
  input  logic       cmp,    // high when the replica gm is above target
  output logic [4:0] code,
  output logic       sel_hi,
  output logic       track_lo,
  output logic       track_hi,
  output logic       strobe,
  output logic       pd,
  output logic       done
);

  typedef enum logic [2:0] {
    SETTLE,
    TRACK,
    HOLD_LO,
    PHASE_HI,
    HOLD_HI,
    COMPARE,
    FINISHED
  } step_t;

  logic [1:0] pgood_sync;
  logic       ready;         // falls with pgood, rises on the second edge after it
  step_t      step;
  logic [2:0] settle_count;
  logic [4:0] trial;         // one-hot, bit under test
  logic [4:0] decided;

  // POWER-GOOD SYNCHRONISER
  always_ff @(posedge clk or negedge pgood) begin
    if (!pgood) pgood_sync <= 2'b00;
    else        pgood_sync <= {pgood_sync[0], 1'b1};
  end

  assign ready = pgood_sync[1];

  // SAR DECISION
  assign decided = cmp ? (code & ~trial) : code;

  // SEQUENCER
  // Every output is a flop. Inside a bit each edge moves one control line,
  // so a hold has been closed a full cycle before the level or strobe it guards.
  // Counting edges from the rise of pgood, bit 4 is tried at edge 10 and done
  // rises at edge 35, which starts cycle 36.
  always_ff @(posedge clk or negedge ready) begin
    if (!ready) begin
      step         <= SETTLE;
      settle_count <= 3'd0;
      trial        <= 5'b10000;
      code         <= 5'b10000;
      sel_hi       <= 1'b0;
      track_lo     <= 1'b1;
      track_hi     <= 1'b1;
      strobe       <= 1'b0;
      pd           <= 1'b0;
      done         <= 1'b0;
    end else begin
      case (step)
        SETTLE: begin
          settle_count <= settle_count + 3'd1;
          if (settle_count == 3'd7) begin
            step <= TRACK;
            code <= code | trial;
          end
        end

        TRACK: begin
          step     <= HOLD_LO;
          track_lo <= 1'b0;
        end

        HOLD_LO: begin
          step   <= PHASE_HI;
          sel_hi <= 1'b1;
        end

        PHASE_HI: begin
          step     <= HOLD_HI;
          track_hi <= 1'b0;
        end

        HOLD_HI: begin
          step   <= COMPARE;
          strobe <= 1'b1;
        end

        COMPARE: begin
          strobe <= 1'b0;
          sel_hi <= 1'b0;
          if (trial[0]) begin
            step <= FINISHED;
            code <= decided;
            pd   <= 1'b1;
            done <= 1'b1;
          end else begin
            step     <= TRACK;
            trial    <= trial >> 1;
            code     <= decided | (trial >> 1);
            track_lo <= 1'b1;
            track_hi <= 1'b1;
          end
        end

        default: ;  // FINISHED holds the code until pgood falls
      endcase
    end
  end

endmodule
