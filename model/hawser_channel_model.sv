`timescale 1ns/1ps

// Real-number model of one hawser column channel, driven by the sequencer's
// phases. The CTIA output follows each phase as a dead time, a slew and a
// single-pole tail; C_R and C_S sample it when shr and shs fall, and the
// column read flips their difference onto the readout amplifier:
//
//     Vs - Vr = ctia_dark + ctia_gain q                (Vs clipped at ctia_max)
//     Vout    = readout_zero + readout_gain (Vs - Vr + droop t_hold)
//                                                      (clipped at readout_max)
//
// The defaults are the typical corner's fit (model bench, signoff sim model
// --corner tt, schematic and extracted core as signed off); the model bench
// hands every corner's own fit in as plusargs of the same names.

module hawser_channel_model (
    input  logic rst,
    input  logic shr,
    input  logic shs,
    input  logic row_en,
    input  logic bus_rst,
    input  logic col,
    input  real  q_fc,
    output real  vout
);

    // CTIA
    real ctia_reset_v       = 0.500037;
    real ctia_release_v     = 0.0037011;
    real ctia_gain_v_per_fc = 0.00985289;
    real ctia_dark_v        = -0.00290195;
    real ctia_max_v         = 1.39962;
    real ctia_delay_ns      = 94.5287;
    real ctia_slew_v_per_us = 1.34347;
    real ctia_tau_ns        = 81.1479;

    // C_R and C_S
    real sample_cap_pf  = 4.0;
    real droop_v_per_us = -1.66667e-08;
    real temp_c         = 27.0;
    int  noise_seed     = 0;

    // readout amplifier
    real readout_zero_v        = 0.346691;
    real readout_gain          = 1.00155;
    real bus_reset_v           = 0.499097;
    real readout_delay_ns      = 0.0;
    real readout_slew_v_per_us = 0.426637;
    real readout_tau_ns        = 201.106;
    real readout_max_v         = 1.3989;

    // time step of vout between phase edges
    localparam real STEP_NS = 5.0;

    localparam real BOLTZMANN = 1.380649e-23;

    // One settling segment: from start towards target, beginning at since
    typedef struct {
        real start;
        real target;
        real since;
        real delay;
        real slew;
        real tau;
    } segment_t;

    segment_t ctia;
    segment_t out;

    real vr_held;
    real vs_held;
    real sampled_at;
    int  noise_state;

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // dead time, then a ramp at the slew rate until the error is slew*tau,
    // then a single-pole tail
    function automatic real settle(input segment_t step, input real now);
        real size, sign, knee, ramp, elapsed;

        elapsed = now - step.since - step.delay;
        if (elapsed <= 0.0)
            return step.start;
        size = step.target - step.start;
        sign = size < 0.0 ? -1.0 : 1.0;
        size = size < 0.0 ? -size : size;
        knee = step.slew * 1e-3 * step.tau;
        if (size <= knee)
            return step.target - sign * size * $exp(-elapsed / step.tau);
        ramp = (size - knee) / (step.slew * 1e-3);
        if (elapsed < ramp)
            return step.start + sign * step.slew * 1e-3 * elapsed;
        return step.target - sign * knee * $exp(-(elapsed - ramp) / step.tau);
    endfunction

    function automatic segment_t move(input segment_t step, input real target, input real delay);
        segment_t next = step;
        next.start  = settle(step, $realtime);
        next.target = target;
        next.since  = $realtime;
        next.delay  = delay;
        return next;
    endfunction

    // kT/C of one sample in volts, from a fixed-seed generator (none with seed 0)
    function automatic real ktc();
        real first, second;

        if (noise_seed == 0)
            return 0.0;
        noise_state = noise_state * 1103515245 + 12345;
        first = (real'(noise_state[30:8]) + 1.0) / 8388609.0;
        noise_state = noise_state * 1103515245 + 12345;
        second = real'(noise_state[30:8]) / 8388608.0;
        return $sqrt(BOLTZMANN * (temp_c + 273.15) / (sample_cap_pf * 1e-12))
               * $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    function automatic real stored(input real now);
        return vs_held - vr_held + droop_v_per_us * (now - sampled_at) * 1e-3;
    endfunction

    initial begin
        void'($value$plusargs("ctia_reset_v=%f", ctia_reset_v));
        void'($value$plusargs("ctia_release_v=%f", ctia_release_v));
        void'($value$plusargs("ctia_gain_v_per_fc=%f", ctia_gain_v_per_fc));
        void'($value$plusargs("ctia_dark_v=%f", ctia_dark_v));
        void'($value$plusargs("ctia_max_v=%f", ctia_max_v));
        void'($value$plusargs("ctia_delay_ns=%f", ctia_delay_ns));
        void'($value$plusargs("ctia_slew_v_per_us=%f", ctia_slew_v_per_us));
        void'($value$plusargs("ctia_tau_ns=%f", ctia_tau_ns));
        void'($value$plusargs("droop_v_per_us=%f", droop_v_per_us));
        void'($value$plusargs("temp_c=%f", temp_c));
        void'($value$plusargs("noise_seed=%d", noise_seed));
        void'($value$plusargs("readout_zero_v=%f", readout_zero_v));
        void'($value$plusargs("readout_gain=%f", readout_gain));
        void'($value$plusargs("readout_max_v=%f", readout_max_v));
        void'($value$plusargs("bus_reset_v=%f", bus_reset_v));
        void'($value$plusargs("readout_delay_ns=%f", readout_delay_ns));
        void'($value$plusargs("readout_slew_v_per_us=%f", readout_slew_v_per_us));
        void'($value$plusargs("readout_tau_ns=%f", readout_tau_ns));
        noise_state = noise_seed;

        ctia = '{ctia_reset_v, ctia_reset_v, 0.0, 0.0, ctia_slew_v_per_us, ctia_tau_ns};
        out = '{bus_reset_v, bus_reset_v, 0.0, 0.0, readout_slew_v_per_us, readout_tau_ns};
        vr_held = ctia_reset_v;
        vs_held = ctia_reset_v;
        sampled_at = 0.0;
        vout = bus_reset_v;
    end

    // CTIA phases
    always @(posedge rst)
        ctia = move(ctia, ctia_reset_v, 0.0);

    // the reset switch's charge lands at once
    always @(negedge rst) begin
        ctia = move(ctia, ctia_reset_v + ctia_release_v, 0.0);
        ctia.start = ctia.target;
    end

    always @(posedge row_en)
        if (!rst)
            ctia = move(ctia, clip(settle(ctia, $realtime) + ctia_dark_v + ctia_gain_v_per_fc * q_fc,
                                   0.0, ctia_max_v), ctia_delay_ns);

    // samples
    always @(negedge shr)
        vr_held = settle(ctia, $realtime) + ktc();

    always @(negedge shs) begin
        vs_held = settle(ctia, $realtime) + ktc();
        sampled_at = $realtime;
    end

    // readout: the column flips its charge, col falling leaves the output
    // where it was until the bus reset
    always @(posedge col)
        out = move(out, clip(readout_zero_v + readout_gain * stored($realtime), 0.0, readout_max_v),
                   readout_delay_ns);

    always @(negedge col) begin
        out = move(out, settle(out, $realtime), 0.0);
        vout = out.start;
    end

    always @(posedge bus_rst)
        if (!col)
            out = move(out, bus_reset_v, 0.0);

    always #(STEP_NS)
        vout = settle(out, $realtime);

endmodule
