// ---------------------------------------------------------------------------
// delay_vref_search.sv    joint strobe delay and Vref search
// ---------------------------------------------------------------------------

module delay_vref_search
  import alnstrobe_pkg::*;
(
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic            final_sweep,
  input  logic            middle,
  input  logic [PINS-1:0] error,
  input  logic            word_valid,
  input  logic            load,
  input  logic [5:0]      load_delay,
  input  logic [5:0]      load_vref,
  output logic [5:0]      delay_code,
  output logic [5:0]      vref_code,
  output logic            done,
  output logic [3:0]      result,
  output logic            measured,
  output logic [7:0]      errors
);

  // Coarse Vref grid 4, 11 .. 60, refined by single codes within three
  localparam logic [5:0] COARSE_FIRST  = 6'd4;
  localparam logic [5:0] COARSE_STEP   = 6'd7;
  localparam logic [3:0] COARSE_POINTS = 4'd9;
  localparam logic [3:0] REFINE_POINTS = 4'd6;

  // Vref settles within eight word clocks, then four words are in flight
  localparam logic [3:0] VREF_WAIT = 4'd12;
  localparam logic [3:0] CODE_WAIT = 4'd4;
  localparam logic [4:0] WORDS     = 5'd16;

  localparam logic [1:0] STAGE_IDLE   = 2'd0;
  localparam logic [1:0] STAGE_COARSE = 2'd1;
  localparam logic [1:0] STAGE_REFINE = 2'd2;
  localparam logic [1:0] STAGE_FINAL  = 2'd3;

  logic [1:0] stage;
  logic [3:0] point;
  logic       up;
  logic       settling;
  logic [5:0] delay_target;
  logic [3:0] wait_count;
  logic [4:0] words;
  logic [7:0] count;

  // Delay ramp
  // The code moves by one step a word clock toward its target, so that no
  // jump reaches the divider with the strobe running.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                         delay_code <= '0;
    else if (delay_code < delay_target) delay_code <= delay_code + 6'd1;
    else if (delay_code > delay_target) delay_code <= delay_code - 6'd1;

  // Error count of one word
  logic [3:0] word_errors;

  always_comb begin
    word_errors = '0;
    for (int pin = 0; pin < PINS; pin++) word_errors = word_errors + {3'd0, error[pin]};
  end

  // Window tracking
  logic       run_active;
  logic       run_bounded;
  logic       last_fail;
  logic [5:0] run_start;
  logic [6:0] run_length;
  logic [6:0] best_length;
  logic [5:0] best_centre;
  logic [5:0] best_vref;
  logic [5:0] coarse_vref;

  logic       pass;
  logic [5:0] run_lower;
  logic [5:0] run_centre;
  logic       better;
  logic       sweep_end;

  // The horizontal window hardly changes over the middle of the eye, so a
  // window at another Vref must be wider by two codes to win, and within one
  // code it wins when its Vref is nearer the middle code. Within one sweep
  // a tie goes to the lower delay code.
  logic [5:0] middle_distance;
  logic [5:0] best_distance;
  logic       nearer;
  logic       wider;

  always_comb begin
    pass            = (count == '0);
    run_lower       = up ? run_start : run_start - 6'(run_length - 7'd1);
    run_centre      = run_lower + 6'((run_length - 7'd1) >> 1);
    middle_distance = (vref_code > 6'd32) ? vref_code - 6'd32 : 6'd32 - vref_code;
    best_distance   = (best_vref > 6'd32) ? best_vref - 6'd32 : 6'd32 - best_vref;
    nearer          = middle_distance < best_distance;
    if (best_length == '0 || vref_code == best_vref)
      wider = (run_length > best_length) ||
              (run_length == best_length && run_centre < best_centre);
    else
      wider = (run_length > best_length + 7'd1) ||
              (run_length + 7'd1 >= best_length && nearer);
    better    = !pass && run_active && run_bounded && wider;
    sweep_end = up ? (delay_code == 6'd63) : (delay_code == 6'd0);
  end

  // Vref of the next refine point, after coarse - 3
  logic [5:0] refine_vref;
  logic       stage_end;

  always_comb begin
    case (point)
      4'd0:    refine_vref = coarse_vref - 6'd2;
      4'd1:    refine_vref = coarse_vref - 6'd1;
      4'd2:    refine_vref = coarse_vref + 6'd1;
      4'd3:    refine_vref = coarse_vref + 6'd2;
      default: refine_vref = coarse_vref + 6'd3;
    endcase
    case (stage)
      STAGE_COARSE: stage_end = (point == COARSE_POINTS - 4'd1);
      STAGE_REFINE: stage_end = (point == REFINE_POINTS - 4'd1);
      default:      stage_end = 1'b1;
    endcase
  end

  // Sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage        <= STAGE_IDLE;
      point        <= '0;
      up           <= 1'b1;
      settling     <= 1'b0;
      delay_target <= '0;
      vref_code    <= 6'd32;
      wait_count   <= '0;
      words        <= '0;
      count        <= '0;
      run_active   <= 1'b0;
      run_bounded  <= 1'b0;
      last_fail    <= 1'b0;
      run_start    <= '0;
      run_length   <= '0;
      best_length  <= '0;
      best_centre  <= '0;
      best_vref    <= 6'd32;
      coarse_vref  <= 6'd32;
      done         <= 1'b0;
      result       <= STATUS_UNTRAINED;
      measured     <= 1'b0;
      errors       <= '0;
    end else begin
      done     <= 1'b0;
      measured <= 1'b0;

      if (start) begin
        stage        <= final_sweep ? STAGE_FINAL : STAGE_COARSE;
        point        <= '0;
        up           <= (delay_code < 6'd32);
        delay_target <= (delay_code < 6'd32) ? 6'd0 : 6'd63;
        if (!final_sweep) vref_code <= COARSE_FIRST;
        wait_count   <= VREF_WAIT;
        words        <= '0;
        count        <= '0;
        run_active   <= 1'b0;
        last_fail    <= 1'b0;
        best_length  <= '0;
        best_centre  <= 6'd63;
        result       <= STATUS_BUSY;
        settling     <= 1'b0;

      end else if (stage == STAGE_IDLE) begin
        if (middle)    vref_code <= 6'd32;
        else if (load) begin
          delay_target <= load_delay;
          vref_code    <= load_vref;
        end

      end else if (settling) begin
        // Final code reached after the last sweep
        if (delay_code == delay_target) begin
          settling <= 1'b0;
          stage    <= STAGE_IDLE;
          done     <= 1'b1;
          result   <= STATUS_TRAINED;
        end

      end else if (delay_code != delay_target) begin
        // Wait for the ramp

      end else if (wait_count != '0) begin
        wait_count <= wait_count - 4'd1;

      end else if (words != WORDS) begin
        if (word_valid) begin
          words <= words + 5'd1;
          count <= count + {4'd0, word_errors};
        end

      end else begin
        measured <= 1'b1;
        errors   <= count;
        words    <= '0;
        count    <= '0;
        wait_count <= CODE_WAIT;

        // Window
        if (pass) begin
          last_fail <= 1'b0;
          if (run_active) run_length <= run_length + 7'd1;
          else begin
            run_active  <= 1'b1;
            run_bounded <= last_fail;
            run_start   <= delay_code;
            run_length  <= 7'd1;
          end
        end else begin
          last_fail  <= 1'b1;
          run_active <= 1'b0;
          if (better) begin
            best_length <= run_length;
            best_centre <= run_centre;
            best_vref   <= vref_code;
          end
        end

        // Next code, or next Vref point at the end of a sweep
        if (!sweep_end) begin
          delay_target <= up ? delay_code + 6'd1 : delay_code - 6'd1;
        end else begin
          up         <= ~up;
          run_active <= 1'b0;
          last_fail  <= 1'b0;
          wait_count <= VREF_WAIT;
          point      <= point + 4'd1;
          if (!stage_end) begin
            if (stage == STAGE_COARSE) vref_code <= vref_code + COARSE_STEP;
            else                       vref_code <= refine_vref;
          end else if (best_length == '0 && !better) begin
            stage  <= STAGE_IDLE;
            done   <= 1'b1;
            result <= STATUS_NO_WINDOW;
          end else if (stage == STAGE_COARSE) begin
            stage       <= STAGE_REFINE;
            point       <= '0;
            coarse_vref <= better ? vref_code : best_vref;
            vref_code   <= (better ? vref_code : best_vref) - 6'd3;
          end else if (stage == STAGE_REFINE) begin
            stage     <= STAGE_IDLE;
            vref_code <= better ? vref_code : best_vref;
            done      <= 1'b1;
            result    <= STATUS_TRAINED;
          end else begin
            delay_target <= better ? run_centre : best_centre;
            settling     <= 1'b1;
          end
        end
      end
    end

endmodule
