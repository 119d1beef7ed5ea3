`timescale 1ns / 1ps

// Behavioural model of the lowpass macro as its controls see it. The bias
// settles 1 ms after BIAS_ON rises, the precharge then takes the output to a
// small error in 180 us, and after RELEASE that error decays exponentially,
// entering the 1 mV band as late as the slowest wake-up measured on the
// transistors. Any other use of the controls is printed and counted as a misuse.
module macro_model #(
    parameter real BIAS_SETTLE_NS = 1.0e6,

    // boosted charge of C1 and C2, from the wake-up budget of the architecture
    parameter real PRECHARGE_NS = 180.0e3,

    // OUT pulled to VSS, against VCM plus the follower's 267 mV at tt
    parameter real POWERDOWN_ERROR_MV = -667.0,

    // C1's start error at fast_hot_wcs (Design failures, Followers' own offsets)
    parameter real PRECHARGE_ERROR_MV = 8.8,

    // The slowest wake-up is 6.859 ms from EN to within 1 mV (wakeup bench,
    // fast_hot_wcs mismatch sample 1, .ci/run on commit 9f62904, drawn cells
    // extracted, the rest schematic). RELEASE comes 3.749 ms after EN in that
    // bench, which leaves 3.110 ms from RELEASE.
    parameter real RELEASE_TO_SETTLED_NS = 3.110e6,

    parameter real BAND_MV = 1.0
) (
    input logic BIAS_ON,
    input logic RELEASE,
    input logic BOOST
);

    typedef enum {POWER_DOWN, CHARGING, RUNNING, UNDEFINED} mode_t;

    localparam real SETTLE_TAU_NS = RELEASE_TO_SETTLED_NS / $ln(PRECHARGE_ERROR_MV / BAND_MV);

    // undefined from power-up to the first power-down
    mode_t mode = UNDEFINED;
    realtime bias_since;
    realtime release_since;
    real release_error_mv;
    int misuses = 0;

    function automatic bit bias_settled();
        return (mode == CHARGING || mode == RUNNING) && $realtime - bias_since >= BIAS_SETTLE_NS;
    endfunction

    function automatic real error_mv();
        case (mode)
            CHARGING:
                return ($realtime >= bias_since + BIAS_SETTLE_NS + PRECHARGE_NS)
                    ? PRECHARGE_ERROR_MV : POWERDOWN_ERROR_MV;
            RUNNING:
                return release_error_mv * $exp(-($realtime - release_since) / SETTLE_TAU_NS);
            default:
                return POWERDOWN_ERROR_MV;
        endcase
    endfunction

    function automatic bit settled();
        real error;
        error = error_mv();
        return error <= BAND_MV && error >= -BAND_MV;
    endfunction

    // time at which the present decay enters the band
    function automatic realtime settles_at();
        real error;
        error = (release_error_mv < 0.0) ? -release_error_mv : release_error_mv;
        if (mode != RUNNING)
            return -1.0;
        if (error <= BAND_MV)
            return release_since;
        return release_since + SETTLE_TAU_NS * $ln(error / BAND_MV);
    endfunction

    function automatic void misuse(input string what);
        misuses++;
        $display("macro model at %.4f ms: %s (BIAS_ON %b, RELEASE %b, BOOST %b)",
                 $realtime / 1.0e6, what, BIAS_ON, RELEASE, BOOST);
    endfunction

    // control changes
    // The controls are read 1 ns after they move, so that bits leaving one
    // flop vector in successive delta cycles count as one change. Icarus 13
    // takes $isunknown of a concatenation as true, hence the XOR reduction.
    always @(BIAS_ON or RELEASE or BOOST) begin
        #1;
        if (^{BIAS_ON, RELEASE, BOOST} === 1'bx) begin
            if (mode != UNDEFINED)
                misuse("unknown control");
            mode = UNDEFINED;
        end else if (!BIAS_ON && !RELEASE && !BOOST) begin
            mode = POWER_DOWN;
        end else if (mode == UNDEFINED) begin
            // until the next power-down
        end else if (!BIAS_ON) begin
            misuse("control high with the bias off");
            mode = UNDEFINED;
        end else if (!RELEASE) begin
            if (!BOOST) begin
                misuse("capacitors held with the precharge buffer off");
                mode = UNDEFINED;
            end else if (mode == POWER_DOWN) begin
                mode = CHARGING;
                bias_since = $realtime;
            end else if (mode != CHARGING) begin
                misuse("precharge after the release");
                mode = UNDEFINED;
            end
        end else if (mode == CHARGING) begin
            if (!bias_settled())
                misuse("release before the bias settled");
            release_error_mv = error_mv();
            release_since = $realtime;
            mode = RUNNING;
        end else if (mode != RUNNING) begin
            misuse("release without a precharge");
            mode = UNDEFINED;
        end
    end

endmodule
