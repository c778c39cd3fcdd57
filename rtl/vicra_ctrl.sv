`timescale 1ns / 1ps

module vicra_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rd,
    input  logic [1:0] rate,
    input  logic       pd,
    input  logic       cal,
    input  logic [7:0] q,
    input  logic       qr,
    output logic       act_d,
    output logic       stb_d,
    output logic       act_r,
    output logic       hold_r,
    output logic       stb_r,
    output logic       wle,
    output logic       wlp,
    output logic       pdm,
    output logic [3:0] trim,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [7:0] dout
);

    typedef enum logic [1:0] {
        STOPPED,
        FIRST,
        HOLD,
        ZERO
    } phase_t;

    logic [1:0] sync;
    logic       reset_n;
    phase_t     phase;
    phase_t     next_phase;
    phase_t     start_phase;
    logic [5:0] count;
    logic [5:0] next_count;
    logic [5:0] window;
    logic       hold_ok;
    logic       judge;
    logic       pass;
    logic       cal_last;
    logic       cal_pending;
    logic       cal_request;
    logic       quiet;
    logic       sleep;
    logic       wake;
    logic       restart;
    logic [8:0] settle;
    logic       settling;
    logic       valid;
    logic       capture;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign reset_n = sync[1];

    // hold window
    // One 8 us window at every rate: cycles from the replica's first read to its strobe.
    always_comb
        case (rate)
            2'd1:    window = 6'd32;
            2'd2:    window = 6'd1;
            default: window = 6'd8;
        endcase

    // modes
    // A mode takes effect at the first rise at which no data read is registered
    // into the macro, which is the rise that ends any read in flight. Its latch
    // closes at that rise, so neither the PBIAS pull-up nor a new TRIM reaches it.
    // CLK must run for two more rises after PD rises, and may then stop low. A
    // read registered just before PD ends at the second rise, and its DOUT is
    // taken at the fall after it.
    assign quiet       = !act_d;
    assign cal_request = cal_pending || (cal && !cal_last);
    assign sleep       = pd && quiet;
    assign wake        = !pd && pdm;
    assign restart     = !pd && quiet && (cal_request || (wake && !cal_done));
    assign settling    = wake || settle != 9'd0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            pdm         <= 1'b0;
            cal_last    <= 1'b0;
            cal_pending <= 1'b0;
            settle      <= 9'd0;
        end else begin
            cal_last    <= cal;
            cal_pending <= cal_request && !restart;
            if (sleep)
                pdm <= 1'b1;
            else if (!pd)
                pdm <= 1'b0;

            // PBIAS takes up to 68 us to settle after PDM falls, so the first replica
            // step of a calibration waits twelve hold windows (96 us) from then.
            if (wake)
                settle <= 9'({1'b0, window, 3'b000} + {2'b00, window, 2'b00} - 10'd1);
            else if (settle != 9'd0)
                settle <= settle - 9'd1;
        end

    // calibration sequence
    // The macro registers the replica controls once more, so qr answers a strobe
    // two rises after it was emitted. The '1' result arrives while ZERO is out
    // and the '0' result one rise after FIRST of the next code, which the
    // replica still runs after a pass.
    always_comb begin
        next_count = 6'd1;
        next_phase = FIRST;
        if ((phase == FIRST && window == 6'd1) || (phase == HOLD && count >= window))
            next_phase = ZERO;
        else if (phase == FIRST || phase == HOLD)
            next_phase = HOLD;
        if (next_phase == HOLD)
            next_count = (phase == HOLD) ? count + 6'd1 : 6'd2;

        start_phase = FIRST;
        if (settling)
            start_phase = STOPPED;
    end

    assign pass = hold_ok && !qr;

    // replica controls of a step: {act_r, hold_r, stb_r, wle, wlp}
    function automatic logic [4:0] replica_step(input phase_t step, input logic [5:0] step_count,
                                                input logic [5:0] step_window);
        case (step)
            FIRST:   return {1'b1, 1'b0, step_window == 6'd1, 1'b0, 1'b1};
            HOLD:    return {1'b1, 1'b1, step_count >= step_window, 1'b0, 1'b1};
            ZERO:    return 5'b10110;
            default: return 5'b00000;
        endcase
    endfunction

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase    <= STOPPED;
            count    <= 6'd1;
            hold_ok  <= 1'b0;
            judge    <= 1'b0;
            trim     <= 4'd0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            {act_r, hold_r, stb_r, wle, wlp} <= 5'b00000;
        end else if (pd) begin
            // PD stops a calibration, which starts again from code 0 when PD falls
            if (sleep) begin
                phase <= STOPPED;
                judge <= 1'b0;
                {act_r, hold_r, stb_r, wle, wlp} <= 5'b00000;
            end
        end else if (restart) begin
            phase    <= start_phase;
            count    <= 6'd1;
            hold_ok  <= 1'b0;
            judge    <= 1'b0;
            trim     <= 4'd0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            {act_r, hold_r, stb_r, wle, wlp} <= replica_step(start_phase, 6'd1, window);
        end else if (!cal_done && !(phase == STOPPED && settling)) begin
            judge <= (phase == ZERO);
            if (phase == ZERO)
                hold_ok <= qr;

            if (judge)
                trim <= (trim == 4'd15) ? 4'd15 : trim + 4'd1;

            if (judge && (pass || trim == 4'd15)) begin
                cal_done <= 1'b1;
                cal_fail <= !pass;
                phase    <= STOPPED;
                {act_r, hold_r, stb_r, wle, wlp} <= 5'b00000;
            end else begin
                phase <= next_phase;
                count <= next_count;
                {act_r, hold_r, stb_r, wle, wlp} <= replica_step(next_phase, next_count, window);
            end
        end

    // read sequencer
    // The macro runs a read in the cycle after act_d rises, and its latch decides
    // as EN falls just after the rise that ends it. dout takes q at the following
    // fall, once the latch is closed, so the word line must be held until EN falls.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            act_d   <= 1'b0;
            stb_d   <= 1'b0;
            valid   <= 1'b0;
            capture <= 1'b0;
        end else begin
            act_d   <= rd && cal_done && !pd && !cal_request;
            stb_d   <= rd && cal_done && !pd && !cal_request;
            valid   <= act_d;
            capture <= valid;
        end

    // dout on the fall
    // q holds from EN's fall until EN rises again after this fall, when a read
    // strobed in the next cycle opens the latch. The flow times that hold.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            dout <= 8'h00;
        else if (capture)
            dout <= q;

endmodule
