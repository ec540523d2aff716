`timescale 1ns / 1ps

// Behavioural model of the analog macro as the sequencer sees it (EN in, ACK out).
// Trips are the schematic's at tt and the wake-up time is its worst case (DOGTS design
// note, section VDDA detector).
module dogts_macro_model #(
    parameter real TRIP_RISE = 2.175,
    parameter real TRIP_FALL = 2.080,
    parameter real SHIFT_ON = 0.6,
    parameter real ACK_NS = 6.0,
    parameter real WAKE_NS = 1500.0,
    parameter real DETECT_NS = 200.0
) (
    input  logic en,
    input  real  vdda,
    output logic ack
);

    logic enh;
    logic above = 1'b0;
    logic judged;
    logic awake;

    // level shifter, dead below SHIFT_ON
    assign enh = en & (vdda >= SHIFT_ON);

    // detector with hysteresis
    always @(vdda) begin
        if (vdda >= TRIP_RISE)
            above = 1'b1;
        else if (vdda < TRIP_FALL)
            above = 1'b0;
    end

    assign #(DETECT_NS) judged = above;

    // The detector reads good until it has woken, so an enable below the trip gives an
    // ACK pulse of WAKE_NS. The delays are inertial, so shorter pulses are swallowed.
    assign #(WAKE_NS, 0) awake = enh;
    assign #(ACK_NS) ack = enh & (!awake | judged);

endmodule
