// Control logic of the DLL, clocked by clk_div (the reference divided by 8).
// After reset we hold VCTRL at VDD with the pump off, then search the load code bit by bit with
// VCTRL preset to vmid, check the chosen code once more at vlow, go back to VDD and release the pump.
// The sampler pattern and the window comparators then decide lock, loss of lock and harmonic lock,
// and every failure starts again from the VDD preset. ref_ok low resets the sequencer alone, while
// rst_n (power-on) also resets the registers and the sticky status flags. Every flop's asynchronous
// clear is rst_n or ref_ok itself, never a gate of them, so that a clear is never lost for want of
// an edge.
module dll_ctrl #(
    parameter int PRESET_CYCLES  = 4,
    parameter int STEP_CYCLES    = 5,
    parameter int RELEASE_CYCLES = 4,
    parameter int LOCK_CYCLES    = 16,
    parameter int LOSS_CYCLES    = 4,
    parameter int ACQUIRE_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ref_ok,

    input  logic [7:0] tap_q,
    input  logic       under,
    input  logic       over,

    output logic [2:0] code,
    output logic [1:0] preset,
    output logic       pump_en,
    output logic [5:0] phase_code,
    output logic       phgen_en,

    output logic       locked,
    output logic       lol,
    output logic       harmonic_err,
    output logic       cal_fail,

    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata
);

  localparam logic [1:0] PRESET_RELEASED = 2'd0;
  localparam logic [1:0] PRESET_VDD      = 2'd1;
  localparam logic [1:0] PRESET_VMID     = 2'd2;
  localparam logic [1:0] PRESET_VLOW     = 2'd3;

  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_CODE    = 3'd1;
  localparam logic [2:0] ADDR_FORCE   = 3'd2;
  localparam logic [2:0] ADDR_PHASE   = 3'd3;
  localparam logic [2:0] ADDR_STATUS  = 3'd4;
  localparam logic [2:0] ADDR_EVENTS  = 3'd5;

  localparam int COUNT_WIDTH = $clog2(ACQUIRE_CYCLES + 1);
  localparam int RUN_WIDTH   = $clog2(LOCK_CYCLES + LOSS_CYCLES + 1);

  typedef enum logic [3:0] {
    S_PRESET  = 4'd0,
    S_SEARCH  = 4'd1,
    S_LOW     = 4'd2,
    S_RELEASE = 4'd3,
    S_ACQUIRE = 4'd4,
    S_LOCKED  = 4'd5
  } state_t;

  state_t state;
  logic [COUNT_WIDTH-1:0] count;
  logic [RUN_WIDTH-1:0] run;
  logic [1:0] bit_index;
  logic [2:0] search_code;

  // registers
  logic dll_en;
  logic restart;
  logic force_en;
  logic [2:0] force_code;
  logic ref_lost;

  // synchronisers
  logic [7:0] tap_meta, taps;
  logic under_meta, under_sync;
  logic over_meta, over_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_meta   <= '0;
      taps       <= '0;
      under_meta <= 1'b0;
      under_sync <= 1'b0;
      over_meta  <= 1'b0;
      over_sync  <= 1'b0;
    end else begin
      tap_meta   <= tap_q;
      taps       <= tap_meta;
      under_meta <= under;
      under_sync <= under_meta;
      over_meta  <= over;
      over_sync  <= over_meta;
    end
  end

  // rst_n clears one pair and ref_ok the other, each at once and without a clock edge, because a
  // stopped reference also stops clk_div. ready rises on the second clk edge after both are high,
  // so every ref_ok pulse while the reference returns restarts that count and the preset that
  // follows it.
  logic rst_meta, rst_ready, ref_meta, ref_ready, ready;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta  <= 1'b0;
      rst_ready <= 1'b0;
    end else begin
      rst_meta  <= 1'b1;
      rst_ready <= rst_meta;
    end
  end

  always_ff @(posedge clk or negedge ref_ok) begin
    if (!ref_ok) begin
      ref_meta  <= 1'b0;
      ref_ready <= 1'b0;
    end else begin
      ref_meta  <= 1'b1;
      ref_ready <= ref_meta;
    end
  end

  assign ready = rst_ready & ref_ready;

  // A drop counts only once the sequencer has run since power-on, so a reference that is not
  // there yet at power-on is not a loss. ready falls asynchronously, so ref_gone gives it a cycle
  // to settle before ref_lost takes it.
  logic ref_seen, ref_gone;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_seen <= 1'b0;
      ref_gone <= 1'b0;
    end else begin
      ref_seen <= ref_seen | ready;
      ref_gone <= ref_seen & ~ready;
    end
  end

  // pattern decode, taps[k-1] is tap 4k
  logic [6:0] rising, falling;
  logic shorter, harmonic, one_period, good;

  assign rising     = ~taps[6:0] & taps[7:1];
  assign falling    = taps[6:0] & ~taps[7:1];
  assign shorter    = falling == 7'd0;
  assign harmonic   = (rising & (rising - 7'd1)) != 7'd0;
  assign one_period = taps[2:0] == 3'b000 && taps[6:4] == 3'b111;
  assign good       = one_period && !under_sync && !over_sync;

  // sequencer events, also taken by the sticky flags
  logic hold, no_code, harmonic_seen, lock_found, lock_timeout, lock_lost;

  assign hold          = !dll_en || restart;
  assign no_code       = state == S_RELEASE && count == RELEASE_CYCLES - 1 && !shorter;
  assign harmonic_seen = (state == S_ACQUIRE || state == S_LOCKED) && harmonic;
  assign lock_found    = state == S_ACQUIRE && !harmonic && good && run == LOCK_CYCLES - 1;
  assign lock_timeout  = state == S_ACQUIRE && !harmonic && !lock_found && count == ACQUIRE_CYCLES - 1;
  assign lock_lost     = state == S_LOCKED && !harmonic && !good && run == LOSS_CYCLES - 1;

  // sequencer: cleared by rst_n at once and by a low ready on each clk edge
  logic [2:0] seq_code, trial_next;
  logic [1:0] seq_preset;
  logic seq_pump_en, seq_locked;
  assign trial_next = (shorter ? seq_code : search_code) | (3'b001 << (bit_index - 2'd1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_PRESET;
      count       <= '0;
      run         <= '0;
      bit_index   <= 2'd2;
      search_code <= 3'd0;
      seq_code    <= 3'd0;
      seq_preset  <= PRESET_VDD;
      seq_pump_en <= 1'b0;
      seq_locked  <= 1'b0;
    end else if (!ready) begin
      state       <= S_PRESET;
      count       <= '0;
      run         <= '0;
      bit_index   <= 2'd2;
      search_code <= 3'd0;
      seq_code    <= 3'd0;
      seq_preset  <= PRESET_VDD;
      seq_pump_en <= 1'b0;
      seq_locked  <= 1'b0;
    end else if (hold) begin
      state       <= S_PRESET;
      count       <= '0;
      run         <= '0;
      seq_preset  <= PRESET_VDD;
      seq_pump_en <= 1'b0;
      seq_locked  <= 1'b0;
    end else begin
      count <= count + 1'b1;

      case (state)
        // The preset outputs are driven again on every cycle here, so a runt on rst_n that resets
        // the state but not them cannot carry the pump into a search.
        S_PRESET: begin
          seq_preset  <= PRESET_VDD;
          seq_pump_en <= 1'b0;
          seq_locked  <= 1'b0;
          if (count == PRESET_CYCLES - 1) begin
            count <= '0;
            if (force_en) begin
              state    <= S_RELEASE;
              seq_code <= force_code;
            end else begin
              state       <= S_SEARCH;
              bit_index   <= 2'd2;
              search_code <= 3'd0;
              seq_code    <= 3'b100;
              seq_preset  <= PRESET_VMID;
            end
          end
        end

        // keep the trial bit when the line still reads shorter than T
        S_SEARCH: begin
          if (count == STEP_CYCLES - 1) begin
            count <= '0;
            if (shorter) search_code <= seq_code;
            if (bit_index == 2'd0) begin
              state      <= S_LOW;
              seq_preset <= PRESET_VLOW;
              seq_code   <= shorter ? seq_code : search_code;
            end else begin
              bit_index <= bit_index - 2'd1;
              seq_code  <= trial_next;
            end
          end
        end

        // one code up if still short at vlow, and code 7 stays 7
        S_LOW: begin
          if (count == STEP_CYCLES - 1) begin
            count      <= '0;
            state      <= S_RELEASE;
            seq_preset <= PRESET_VDD;
            if (shorter && seq_code != 3'd7) seq_code <= seq_code + 3'd1;
          end
        end

        // A line that still reads longer than T at VDD has no lock point in the window, so the
        // search has found no code.
        S_RELEASE: begin
          if (count == RELEASE_CYCLES - 1) begin
            count <= '0;
            if (no_code) begin
              state <= S_PRESET;
            end else begin
              state       <= S_ACQUIRE;
              seq_preset  <= PRESET_RELEASED;
              seq_pump_en <= 1'b1;
              run         <= '0;
            end
          end
        end

        S_ACQUIRE: begin
          if (harmonic_seen || lock_timeout) begin
            state       <= S_PRESET;
            count       <= '0;
            seq_preset  <= PRESET_VDD;
            seq_pump_en <= 1'b0;
          end else if (lock_found) begin
            state      <= S_LOCKED;
            run        <= '0;
            seq_locked <= 1'b1;
          end else begin
            run <= good ? run + 1'b1 : '0;
          end
        end

        S_LOCKED: begin
          count <= '0;
          if (harmonic_seen || lock_lost) begin
            state       <= S_PRESET;
            seq_preset  <= PRESET_VDD;
            seq_pump_en <= 1'b0;
            seq_locked  <= 1'b0;
          end else begin
            run <= good ? '0 : run + 1'b1;
          end
        end

        default: begin
          state       <= S_PRESET;
          count       <= '0;
          seq_preset  <= PRESET_VDD;
          seq_pump_en <= 1'b0;
          seq_locked  <= 1'b0;
        end
      endcase
    end
  end

  // While ready is low the outputs read the sequencer's reset values at once: a stopped reference
  // stops clk_div, so the sequencer itself is cleared only when the clock returns.
  assign code    = ready ? seq_code : 3'd0;
  assign preset  = ready ? seq_preset : PRESET_VDD;
  assign pump_en = ready & seq_pump_en;
  assign locked  = ready & seq_locked;

  // sticky flags
  logic clear_ref_lost;
  assign clear_ref_lost = reg_we && reg_addr == ADDR_EVENTS && reg_wdata[0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lol          <= 1'b0;
      harmonic_err <= 1'b0;
      cal_fail     <= 1'b0;
      ref_lost     <= 1'b0;
    end else begin
      if (restart) begin
        lol          <= 1'b0;
        harmonic_err <= 1'b0;
        cal_fail     <= 1'b0;
      end else if (ready && !hold) begin
        if (lock_lost) lol <= 1'b1;
        if (harmonic_seen) harmonic_err <= 1'b1;
        if (no_code || lock_timeout) cal_fail <= 1'b1;
        else if (lock_found) cal_fail <= 1'b0;
      end

      // a drop in the same cycle as the clear wins
      ref_lost <= ref_gone | (ref_lost & ~clear_ref_lost);
    end
  end

  // register block
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dll_en     <= 1'b1;
      phgen_en   <= 1'b0;
      restart    <= 1'b0;
      force_en   <= 1'b0;
      force_code <= 3'd0;
      phase_code <= 6'd0;
    end else begin
      restart <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            dll_en   <= reg_wdata[0];
            phgen_en <= reg_wdata[1];
            restart  <= reg_wdata[2];
          end
          ADDR_FORCE: begin
            force_en   <= reg_wdata[7];
            force_code <= reg_wdata[2:0];
          end
          ADDR_PHASE: phase_code <= reg_wdata[5:0];
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL: reg_rdata = {6'd0, phgen_en, dll_en};
      ADDR_CODE:    reg_rdata = {5'd0, code};
      ADDR_FORCE:   reg_rdata = {force_en, 4'd0, force_code};
      ADDR_PHASE:   reg_rdata = {2'd0, phase_code};
      ADDR_STATUS:  reg_rdata = {ready ? state : S_PRESET, cal_fail, harmonic_err, lol, locked};
      ADDR_EVENTS:  reg_rdata = {7'd0, ref_lost};
      default:      reg_rdata = 8'd0;
    endcase
  end

endmodule
