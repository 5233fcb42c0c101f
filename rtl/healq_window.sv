// Counting window and handshake

module healq_window #(
  parameter int WIDTH = 14
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-2:0] length,
  input  logic             ack,
  input  logic [WIDTH-1:0] fb_count,
  output logic             run,
  output logic             done,
  output logic             timed_out,
  output logic [WIDTH-1:0] count
);

  typedef enum logic [1:0] {IDLE, CLEAR, OPEN, CLOSE} phase_t;

  phase_t           phase;
  logic [WIDTH-1:0] timer;
  logic [WIDTH-1:0] limit;
  logic             ack_seen;
  logic             ack_sync;

  healq_sync ack_synchroniser (.clk(clk), .rst_n(rst_n), .d(ack), .q(ack_sync));

  // Give each handshake phase two windows to answer
  assign limit = {length, 1'b0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      timer     <= '0;
      ack_seen  <= 1'b0;
      run       <= 1'b0;
      done      <= 1'b0;
      timed_out <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: begin
          if (start) begin
            phase     <= CLEAR;
            timer     <= '0;
            timed_out <= 1'b0;
          end
        end

        // Wait for the previous window's acknowledge to fall
        CLEAR: begin
          if (!ack_sync) begin
            phase    <= OPEN;
            run      <= 1'b1;
            timer    <= '0;
            ack_seen <= 1'b0;
          end else if (timer == limit - 1'b1) begin
            phase     <= IDLE;
            done      <= 1'b1;
            timed_out <= 1'b1;
            count     <= '0;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        // Hold run for the window, and insist on an acknowledge
        OPEN: begin
          if (ack_sync)
            ack_seen <= 1'b1;
          if (timer >= WIDTH'(length) - 1'b1 && (ack_seen || ack_sync)) begin
            phase <= CLOSE;
            run   <= 1'b0;
            timer <= '0;
          end else if (timer == limit - 1'b1) begin
            phase     <= IDLE;
            run       <= 1'b0;
            done      <= 1'b1;
            timed_out <= 1'b1;
            count     <= '0;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        // Read the count once the acknowledge has fallen
        // fb_count crosses as a bus without a synchroniser. It is still by then, because the
        // clk_fb4 side stops counting a cycle before it drops ack.
        CLOSE: begin
          if (!ack_sync) begin
            phase <= IDLE;
            done  <= 1'b1;
            count <= fb_count;
          end else if (timer == limit - 1'b1) begin
            phase     <= IDLE;
            done      <= 1'b1;
            timed_out <= 1'b1;
            count     <= '0;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
