// Park and wake sequencer for the MOBRA register file.
module mobra_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic park,
    input  logic re0_in,
    input  logic re1_in,
    input  logic we_in,
    output logic hold,
    output logic sleep,
    output logic re0,
    output logic re1,
    output logic we,
    output logic ready
);

    // STATES
    // Keep this encoding: no transition between two other states passes through ACTIVE, so ready cannot glitch high.
    localparam logic [1:0] ACTIVE = 2'b00;
    localparam logic [1:0] ENTER  = 2'b01;
    localparam logic [1:0] HELD   = 2'b11;
    localparam logic [1:0] PARKED = 2'b10;

    (* fsm_encoding = "none" *) logic [1:0] state;
    logic [1:0] step;       // next state when not in reset
    logic [1:0] state_next;

    // NEXT STATE
    always_comb begin
        case (state)
            ACTIVE:  step = park ? ENTER : ACTIVE;
            ENTER:   step = park ? HELD : ACTIVE;
            HELD:    step = park ? PARKED : ACTIVE;
            default: step = park ? PARKED : ACTIVE;
        endcase
    end

    // Reset pins the state at PARKED, so hold and sleep must see PARKED as the next state too.
    // They then step up on the running clock, hold first and sleep one edge later.
    assign state_next = rst_n ? step : PARKED;

    // STATE REGISTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= PARKED;
        else
            state <= state_next;
    end

    // HOLD AND SLEEP
    always_ff @(posedge clk) begin
        hold  <= (state_next == HELD) || (state_next == PARKED);
        sleep <= (state_next == PARKED) && hold;
    end

    // ENABLE GATING
    assign ready = (state == ACTIVE);
    assign re0   = re0_in & ready;
    assign re1   = re1_in & ready;
    assign we    = we_in & ready;

endmodule
