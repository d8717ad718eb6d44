// The sequencer turns the two latched comparator outputs into the TimeDIFF pulse and then
// runs the channel's reset phases, compensate to arm, before it raises ready again.
// timediff is the raw q1 & ~q2, enabled while ready is high, so its width is not quantised by
// the clock, and a timeout ends it by dropping ready. The reset, with its phase lengths and timeout
// from the configuration register, runs with clr held after reset_n is released and after every
// restart (a new configuration), and again after REFRESH idle cycles to refresh the stored levels.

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
    input  logic [4:0] timeout,
    input  logic [3:0] compensate_cycles,
    input  logic [3:0] null_cycles,
    input  logic [3:0] feedback_cycles,
    input  logic [3:0] settle_cycles,
    input  logic [3:0] open_cycles,
    input  logic [3:0] release_cycles,
    input  logic [3:0] arm_cycles,
    output logic       timediff,
    output logic       ready,
    output logic       valid,
    output logic       cc,
    output logic       nul,
    output logic       fb,
    output logic       shr,
    output logic       clamp,
    output logic       clr
);

    typedef enum logic [3:0] {
        POWER_ON,
        ARMED,
        MEASURE,
        COMPENSATE,
        NULL_INPUTS,
        FEEDBACK,
        SETTLE,
        OPEN,
        RELEASE,
        ARM
    } phase_t;

    localparam int COUNT_WIDTH = $clog2(REFRESH + 1);

    // While reset_n is low the switches stand as in null, with fb open. The CSA inputs are then
    // held at vcm_rst and the OTA is kept out of unity feedback, where it can lock with its
    // outputs at vdd while the supply ramps.
    localparam logic [5:0] RESET_POSITION = 6'b110111;

    phase_t phase, next_phase;
    logic [COUNT_WIDTH-1:0] count;
    logic [SYNC_STAGES-1:0] q1_pipe, q2_pipe;
    logic q1_sync, q2_sync;
    logic first, clean;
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
    // otherwise stay blind until the refresh.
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
            FEEDBACK:    if (phase_done) next_phase = SETTLE;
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
        end

    assign {cc, nul, fb, shr, clamp, clr} = switches;

    assign timediff = q1 && !q2 && ready;

endmodule
