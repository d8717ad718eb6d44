// The sequencer turns the two latched comparator outputs into the TimeDIFF pulse and then
// runs the channel's reset phases, compensate to arm, before it raises ready again.
// timediff is the raw q1 & ~q2, enabled while ready is high, so its width is not quantised by
// the clock, and a timeout ends it by dropping ready. The reset, with its phase lengths and timeout
// from the configuration register, runs with clr held after reset_n is released and after every
// restart (a new configuration), and again after REFRESH idle cycles to refresh the stored levels.
// After a measurement the reset can hold the CSA in unity feedback for a dead time, and while
// armed a test-pulse request raises strobe until the next reset closes the feedback switch.

`timescale 1ns/1ps

module sequencer #(
    parameter int SYNC_STAGES = 2,
    parameter int REFRESH = 3200
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       restart,
    input  logic       q1,
    input  logic       q2,
    input  logic       tp,
    input  logic [4:0] timeout,
    input  logic [3:0] compensate_cycles,
    input  logic [3:0] null_cycles,
    input  logic [3:0] feedback_cycles,
    input  logic [3:0] settle_cycles,
    input  logic [3:0] open_cycles,
    input  logic [3:0] release_cycles,
    input  logic [3:0] arm_cycles,
    input  logic [7:0] dead_time,
    input  logic       tp_enable,
    output logic       timediff,
    output logic       ready,
    output logic       valid,
    output logic       cc,
    output logic       nul,
    output logic       fb,
    output logic       shr,
    output logic       clamp,
    output logic       clr,
    output logic       strobe
);

    typedef enum logic [3:0] {
        POWER_ON,
        ARMED,
        MEASURE,
        COMPENSATE,
        NULL_INPUTS,
        FEEDBACK,
        DEAD,
        SETTLE,
        OPEN,
        RELEASE,
        ARM
    } phase_t;

    // The count spans the refresh interval and the longest dead time
    localparam int DEAD_LIMIT = 255 * 8;
    localparam int COUNT_WIDTH = $clog2((REFRESH > DEAD_LIMIT ? REFRESH : DEAD_LIMIT) + 1);

    // While reset_n is low the switches stand as in null, with fb open. The CSA inputs are then
    // held at vcm_rst and the OTA is kept out of unity feedback, where it can lock with its
    // outputs at vdd while the supply ramps.
    localparam logic [5:0] RESET_POSITION = 6'b110111;

    phase_t phase, next_phase;
    logic [COUNT_WIDTH-1:0] count;
    logic [SYNC_STAGES-1:0] q1_pipe, q2_pipe, tp_pipe;
    logic q1_sync, q2_sync, tp_last, tp_rise;
    logic first, clean, measured;
    logic [5:0] switches, next_switches;
    logic phase_done;

    // Comparator synchronisers
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            q1_pipe <= '0;
            q2_pipe <= '0;
        end else begin
            q1_pipe <= {q1_pipe[SYNC_STAGES-2:0], q1};
            q2_pipe <= {q2_pipe[SYNC_STAGES-2:0], q2};
        end

    assign q1_sync = q1_pipe[SYNC_STAGES-1];
    assign q2_sync = q2_pipe[SYNC_STAGES-1];

    // Test-pulse request synchroniser and rising edge
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            tp_pipe <= '0;
            tp_last <= 1'b0;
        end else begin
            tp_pipe <= {tp_pipe[SYNC_STAGES-2:0], tp};
            tp_last <= tp_pipe[SYNC_STAGES-1];
        end

    assign tp_rise = tp_pipe[SYNC_STAGES-1] && !tp_last;

    // Last count of each phase, a length of 0 taken as 1
    function automatic logic [COUNT_WIDTH-1:0] last_count(logic [4:0] cycles);
        return cycles == 5'd0 ? '0 : COUNT_WIDTH'(cycles - 5'd1);
    endfunction

    // Phase lengths
    // The counts change only at a restart, which clears count, so the compare cannot step past
    // the end of a phase.
    always_comb
        case (phase)
            COMPENSATE:  phase_done = count == last_count({1'b0, compensate_cycles});
            NULL_INPUTS: phase_done = count == last_count({1'b0, null_cycles});
            FEEDBACK:    phase_done = count == last_count({1'b0, feedback_cycles});
            DEAD:        phase_done = count == COUNT_WIDTH'({dead_time - 8'd1, 3'b111});
            SETTLE:      phase_done = count == last_count({1'b0, settle_cycles});
            OPEN:        phase_done = count == last_count({1'b0, open_cycles});
            RELEASE:     phase_done = count == last_count({1'b0, release_cycles});
            ARM:         phase_done = count == last_count({1'b0, arm_cycles});
            MEASURE:     phase_done = count == last_count(timeout);
            ARMED:       phase_done = count == COUNT_WIDTH'(REFRESH - 1);
            default:     phase_done = 1'b1;
        endcase

    // Next phase
    // A lone synchronised q2 in armed starts the reset at once, because the channel would
    // otherwise stay blind until the refresh. Only a reset that follows a measurement, or such
    // a lone q2, runs the dead time.
    always_comb begin
        next_phase = phase;
        case (phase)
            POWER_ON:    next_phase = COMPENSATE;
            ARMED:
                if (q1_sync)                      next_phase = MEASURE;
                else if (q2_sync || phase_done)   next_phase = COMPENSATE;
            MEASURE:     if (q2_sync || phase_done) next_phase = COMPENSATE;
            COMPENSATE:  if (phase_done) next_phase = NULL_INPUTS;
            NULL_INPUTS: if (phase_done) next_phase = FEEDBACK;
            FEEDBACK:
                if (phase_done && measured && dead_time != 8'd0) next_phase = DEAD;
                else if (phase_done)                             next_phase = SETTLE;
            DEAD:        if (phase_done) next_phase = SETTLE;
            SETTLE:      if (phase_done) next_phase = OPEN;
            OPEN:        if (phase_done) next_phase = RELEASE;
            RELEASE:     if (phase_done) next_phase = ARM;
            ARM:         if (phase_done) next_phase = ARMED;
            default:     next_phase = COMPENSATE;
        endcase
        if (restart)
            next_phase = COMPENSATE;
    end

    // Switch table, {cc, nul, fb, shr, clamp, clr}
    always_comb
        case (next_phase)
            COMPENSATE:  next_switches = 6'b100000;
            NULL_INPUTS: next_switches = 6'b110111;
            FEEDBACK:    next_switches = 6'b111111;
            DEAD:        next_switches = 6'b101011;
            SETTLE:      next_switches = 6'b101011;
            OPEN:        next_switches = 6'b100011;
            RELEASE:     next_switches = 6'b000011;
            POWER_ON:    next_switches = RESET_POSITION;
            default:     next_switches = 6'b000000;
        endcase

    // State and registered outputs
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase    <= POWER_ON;
            count    <= '0;
            first    <= 1'b1;
            switches <= RESET_POSITION;
            ready    <= 1'b0;
            valid    <= 1'b0;
            clean    <= 1'b0;
            measured <= 1'b0;
            strobe   <= 1'b0;
        end else begin
            phase <= next_phase;
            count <= next_phase == phase && !restart ? count + 1'b1 : '0;

            if (restart)
                first <= 1'b1;
            else if (phase == ARM && next_phase == ARMED)
                first <= 1'b0;

            // clr stays high through the first reset after power-on and through a restarted one
            switches <= next_switches | {5'b0, (first || restart) && next_phase != ARMED};

            ready <= next_phase == ARMED || next_phase == MEASURE;

            // valid rises when synchronised q2 ends a measurement in time and drops at the
            // next arm. A q1 first seen within SYNC_STAGES cycles of ready rising was latched
            // before ready, so its pulse was cut and it never counts. A timeout or a hit cut
            // by a refresh or a restart never sets it.
            if (phase == ARMED && next_phase == MEASURE)
                clean <= count >= COUNT_WIDTH'(SYNC_STAGES);

            if (phase == MEASURE && next_phase == COMPENSATE && !restart)
                valid <= q2_sync && clean;
            else if (next_phase == ARM)
                valid <= 1'b0;

            if (restart)
                measured <= 1'b0;
            else if (next_phase == COMPENSATE && phase != COMPENSATE)
                measured <= phase == MEASURE || phase == ARMED && q2_sync;

            // strobe rises only in armed with no hit in flight. Staying in armed rules out a
            // synchronised hit, a refresh and a restart, and the raw q1 and q2 catch a hit that
            // the synchronisers have not passed on yet. They are asynchronous here, so a trip at
            // the very edge may or may not hold strobe back. strobe falls only as the feedback
            // switch closes, so the charge of its falling edge drains through that switch.
            if (next_phase == FEEDBACK)
                strobe <= 1'b0;
            else if (tp_enable && tp_rise && phase == ARMED && next_phase == ARMED && !q1 && !q2)
                strobe <= 1'b1;
        end

    assign {cc, nul, fb, shr, clamp, clr} = switches;

    assign timediff = q1 && !q2 && ready;

endmodule
