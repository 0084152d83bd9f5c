module sequencer (
  input  logic        CLK, RST_N, START,
  input  logic [10:0] LIMIT,
  input  logic        READY,
  input  logic [15:0] MON,
  input  logic [3:0]  HOST_A,
  input  logic        HOST_WE,
  input  logic [15:0] HOST_D,
  input  logic        HOST_TM, HOST_MCAP,
  output logic [3:0]  A,
  output logic        WE,
  output logic [15:0] D,
  output logic        TM, MCAP,
  output logic        BUSY, DONE, ABORTED,
  output logic [15:0] WEAK
);

  localparam int SETTLE_CYCLES = 8;
  localparam int WINDOW_CYCLES = 4096;

  typedef enum logic [2:0] {
    IDLE, WAIT_READY, WRITE, SETTLE, WINDOW, RELEASE, COMPARE
  } state_t;

  state_t      state;
  logic [3:0]  word;
  logic [3:0]  column;
  logic        half;
  logic [11:0] timer;
  logic [10:0] count;
  logic [15:0] weak_found;
  logic [15:0] weak_next;

  // synchronisers
  logic [1:0] ready_sync;
  logic [2:0] mon_sync;
  logic       ready;
  logic       mon_rise;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      ready_sync <= '0;
      mon_sync   <= '0;
    end else begin
      ready_sync <= {ready_sync[0], READY};
      mon_sync   <= {mon_sync[1:0], MON[column]};
    end

  assign ready    = ready_sync[1];
  assign mon_rise = mon_sync[1] & ~mon_sync[2];

  assign weak_next = weak_found | (16'(count < LIMIT) << word);

  // sequence
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      state      <= IDLE;
      word       <= '0;
      column     <= '0;
      half       <= 1'b0;
      timer      <= '0;
      count      <= '0;
      weak_found <= '0;
      WEAK       <= '0;
      DONE       <= 1'b0;
      ABORTED    <= 1'b0;
    end else if (state != IDLE && state != WAIT_READY && !ready) begin
      state   <= IDLE;
      ABORTED <= 1'b1;
    end else begin
      case (state)
        IDLE:
          if (START) begin
            state      <= WAIT_READY;
            word       <= '0;
            column     <= '0;
            half       <= 1'b0;
            weak_found <= '0;
            DONE       <= 1'b0;
            ABORTED    <= 1'b0;
          end

        WAIT_READY:
          if (ready) state <= WRITE;

        WRITE: begin
          word <= word + 4'd1;
          if (word == 4'd15) begin
            timer <= '0;
            state <= SETTLE;
          end
        end

        SETTLE: begin
          timer <= timer + 12'd1;
          if (timer == 12'(SETTLE_CYCLES - 1)) begin
            timer <= '0;
            count <= '0;
            state <= WINDOW;
          end
        end

        WINDOW: begin
          timer <= timer + 12'd1;
          if (mon_rise && count != '1) count <= count + 11'd1;
          if (timer == 12'(WINDOW_CYCLES - 1)) state <= RELEASE;
        end

        RELEASE:
          state <= COMPARE;

        COMPARE: begin
          weak_found <= weak_next;
          column <= column + 4'd1;
          timer  <= '0;
          state  <= SETTLE;
          if (column == 4'd15) begin
            word <= word + 4'd1;
            if (word == 4'd15) begin
              half  <= 1'b1;
              state <= WRITE;
              if (half) begin
                state <= IDLE;
                WEAK  <= weak_next;
                DONE  <= 1'b1;
              end
            end
          end
        end

        default:
          state <= IDLE;
      endcase
    end

  // macro inputs
  always_comb begin
    BUSY = state != IDLE;
    if (!BUSY) begin
      A    = HOST_A;
      WE   = HOST_WE;
      D    = HOST_D;
      TM   = HOST_TM;
      MCAP = HOST_MCAP;
    end else begin
      A    = word;
      WE   = state == WRITE;
      D    = '0;
      TM   = state == SETTLE || state == WINDOW;
      MCAP = TM;
      if (state == WRITE) D = {16{half}};
      else if (TM) D = 16'h0001 << column;
    end
  end

endmodule
