// Wake-up sequencer that holds sampling off until the channel has settled after power-down.
module wake_sequencer (
    input  logic clk,             // clk_gated, stopped while pd is high
    input  logic pd,
    output logic track_enable,
    output logic well_enable,
    output logic bottom_release,
    output logic ready
);

    // Rising clk edges after pd falls, counting the synchroniser's own.
    localparam int unsigned TRACK_EDGE = 16;
    localparam int unsigned WELL_EDGE  = 32;
    localparam int unsigned READY_EDGE = 72;

    // The synchroniser uses two edges and the output register one, so the counter
    // runs three edges behind the edge number that each step is given in.
    localparam int unsigned LATENCY = 3;

    // PD SYNCHRONISER
    logic [1:0] release_sync;
    logic       awake;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};
    end

    assign awake = release_sync[1];

    // WAKE COUNTER
    logic [6:0] count;
    logic       done;

    assign done = count == 7'(READY_EDGE - LATENCY);

    always_ff @(posedge clk or posedge pd) begin
        if (pd)                count <= '0;
        else if (awake && !done) count <= count + 7'd1;
    end

    // WAKE STEPS
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            track_enable   <= 1'b0;
            well_enable    <= 1'b0;
            bottom_release <= 1'b0;
            ready          <= 1'b0;
        end else begin
            track_enable   <= count >= 7'(TRACK_EDGE - LATENCY);
            well_enable    <= count >= 7'(WELL_EDGE - LATENCY);
            bottom_release <= done;
            ready          <= done;
        end
    end

endmodule
