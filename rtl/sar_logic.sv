// Start-up successive-approximation trim of both incalna bias codes, and the band select.
module sar_logic (
  input  logic       clk,
  input  logic       pgood,
  input  logic       cmp,       // high when the replica gm is above target
  input  logic       band,      // asynchronous, 1 selects the 6 to 8 GHz core
  input  logic       en,        // asynchronous, low sleeps the amplifier
  output logic [4:0] code,      // band 1
  output logic [5:0] code_hb,   // band 2
  output logic       sel_hi,
  output logic       track_lo,
  output logic       track_hi,
  output logic       strobe,
  output logic       pd,        // band 1 replica down, half-step leg in
  output logic       pd_hb,     // band 2 replica down, half-step leg in
  output logic       off_lb,
  output logic       off_hb,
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
  logic       ready;          // falls with pgood, rises on the second edge after it
  logic [1:0] band_sync;
  logic [1:0] en_sync;
  logic       en_clear_n;
  logic       awake;          // falls with en or pgood, rises on the second edge after en
  logic       waking;         // next settle follows a sleep
  step_t      step;
  logic       high_band;      // band 2 is being searched
  logic [2:0] settle_count;
  logic [2:0] settle_last;
  logic [5:0] trial;          // one-hot, bit under test
  logic [5:0] active;
  logic [5:0] decided;

  // POWER-GOOD SYNCHRONISER
  always_ff @(posedge clk or negedge pgood) begin
    if (!pgood) pgood_sync <= 2'b00;
    else        pgood_sync <= {pgood_sync[0], 1'b1};
  end

  assign ready = pgood_sync[1];

  // BAND SYNCHRONISER
  always_ff @(posedge clk or negedge pgood) begin
    if (!pgood) band_sync <= 2'b00;
    else        band_sync <= {band_sync[0], band};
  end

  // SLEEP SYNCHRONISER
  assign en_clear_n = en & pgood;

  always_ff @(posedge clk or negedge en_clear_n) begin
    if (!en_clear_n) en_sync <= 2'b00;
    else             en_sync <= {en_sync[0], 1'b1};
  end

  assign awake = en_sync[1];

  // SAR DECISION
  // Band 1's code sits in the low five bits, so one decision serves both searches.
  assign active  = high_band ? code_hb : {1'b0, code};
  assign decided = cmp ? (active & ~trial) : active;

  // Band 1 settles for 8 cycles after the synchroniser, band 2 for 2 on its new replica.
  // After a sleep either band waits 8, because its whole bias network is coming back.
  assign settle_last = (high_band && !waking) ? 3'd1 : 3'd7;

  // SEQUENCER
  // Every output is a flop. Inside a bit each edge moves one control line,
  // so a hold has been closed a full cycle before the level or strobe it guards.
  // Counting edges from the rise of pgood with en high, band 1's bit 4 is tried at
  // edge 10 and its search ends at edge 35. Band 2's bit 5 is tried at edge 37, and
  // done rises at edge 67, which starts cycle 68.
  always_ff @(posedge clk or negedge ready) begin
    if (!ready) begin
      step         <= SETTLE;
      high_band    <= 1'b0;
      waking       <= 1'b0;
      settle_count <= 3'd0;
      trial        <= 6'b010000;
      code         <= 5'b10000;
      code_hb      <= 6'b100000;
      sel_hi       <= 1'b0;
      track_lo     <= 1'b1;
      track_hi     <= 1'b1;
      strobe       <= 1'b0;
      pd           <= 1'b0;
      pd_hb        <= 1'b1;
      off_lb       <= 1'b0;
      off_hb       <= 1'b0;
      done         <= 1'b0;
    end else if (!awake && step != FINISHED) begin
      // Asleep before done: park in SETTLE with the holds tracking. The codes, the
      // trial bit and both power-downs are kept, so the interrupted bit is tried again.
      step         <= SETTLE;
      waking       <= 1'b1;
      settle_count <= 3'd0;
      sel_hi       <= 1'b0;
      track_lo     <= 1'b1;
      track_hi     <= 1'b1;
      strobe       <= 1'b0;
    end else begin
      case (step)
        SETTLE: begin
          settle_count <= settle_count + 3'd1;
          if (settle_count == settle_last) begin
            step   <= TRACK;
            waking <= 1'b0;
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
          if (!trial[0]) begin
            step     <= TRACK;
            trial    <= trial >> 1;
            track_lo <= 1'b1;
            track_hi <= 1'b1;
            if (high_band) code_hb <= decided | (trial >> 1);
            else           code    <= decided[4:0] | trial[5:1];
          end else if (!high_band) begin
            // Band 1's half-step leg and replica power-down take their final state
            // here, not at done, because its settling is read against half a step.
            step         <= SETTLE;
            high_band    <= 1'b1;
            settle_count <= 3'd0;
            trial        <= 6'b100000;
            code         <= decided[4:0];
            pd           <= 1'b1;
            pd_hb        <= 1'b0;
            track_lo     <= 1'b1;
            track_hi     <= 1'b1;
          end else begin
            step    <= FINISHED;
            code_hb <= decided;
            pd_hb   <= 1'b1;
            done    <= 1'b1;
            off_lb  <= band_sync[1];
            off_hb  <= !band_sync[1];
          end
        end

        // both codes held until pgood falls
        default: begin
          off_lb <= band_sync[1];
          off_hb <= !band_sync[1];
        end
      endcase
    end
  end

endmodule
