`timescale 1ns / 1ps

module vicra_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rd,
    input  logic [7:0] q,
    input  logic       qr,
    output logic       act_d,
    output logic       stb_d,
    output logic       act_r,
    output logic       hold_r,
    output logic       stb_r,
    output logic       wle,
    output logic       wlp,
    output logic [3:0] trim,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [7:0] dout
);

    logic [1:0] sync;
    logic       reset_n;
    logic [3:0] step;
    logic [3:0] next_step;
    logic       hold_ok;
    logic       judge;
    logic       pass;
    logic       valid;
    logic       capture;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign reset_n = sync[1];

    // calibration
    // The macro registers the replica controls once more, so qr answers a strobe
    // two rises after it was emitted. The '1' result arrives while step 9 is out
    // and the '0' result one rise after step 1 of the next code, which the
    // replica still runs after a pass.
    assign next_step = (step == 4'd0 || step == 4'd9) ? 4'd1 : step + 4'd1;
    assign pass      = hold_ok && !qr;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            step     <= 4'd0;
            hold_ok  <= 1'b0;
            judge    <= 1'b0;
            trim     <= 4'd0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            act_r    <= 1'b0;
            hold_r   <= 1'b0;
            stb_r    <= 1'b0;
            wle      <= 1'b0;
            wlp      <= 1'b0;
        end else if (!cal_done) begin
            judge <= (step == 4'd9);
            if (step == 4'd9)
                hold_ok <= qr;

            if (judge)
                trim <= (trim == 4'd15) ? 4'd15 : trim + 4'd1;

            if (judge && (pass || trim == 4'd15)) begin
                cal_done <= 1'b1;
                cal_fail <= !pass;
                step     <= 4'd0;
                act_r    <= 1'b0;
                hold_r   <= 1'b0;
                stb_r    <= 1'b0;
                wle      <= 1'b0;
                wlp      <= 1'b0;
            end else begin
                step  <= next_step;
                act_r <= 1'b1;
                case (next_step)
                    4'd1: begin
                        hold_r <= 1'b0;
                        stb_r  <= 1'b0;
                        wle    <= 1'b0;
                        wlp    <= 1'b1;
                    end
                    4'd8: begin
                        hold_r <= 1'b1;
                        stb_r  <= 1'b1;
                        wle    <= 1'b0;
                        wlp    <= 1'b1;
                    end
                    4'd9: begin
                        hold_r <= 1'b0;
                        stb_r  <= 1'b1;
                        wle    <= 1'b1;
                        wlp    <= 1'b0;
                    end
                    default: begin
                        hold_r <= 1'b1;
                        stb_r  <= 1'b0;
                        wle    <= 1'b0;
                        wlp    <= 1'b1;
                    end
                endcase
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
            act_d   <= rd && cal_done;
            stb_d   <= rd && cal_done;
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
