// Wake-up and sleep sequencer of the kotrx receive front end.
module kotrx_seq (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic fast,
    output logic if_en,
    output logic ready
);

  localparam int FastCycles  = 16;
  localparam int BiasCycles  = 48;
  localparam int ReadyCycles = 4;
  localparam int TailCycles  = 2;

  typedef enum logic [1:0] {
    SLEEP,
    WAKE,
    ACTIVE,
    TAIL
  } state_t;

  logic       en_meta;
  logic       en_sync;
  state_t     state;
  logic [5:0] count;

  // EN SYNCHRONISER
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // SEQUENCE
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state   <= SLEEP;
      count   <= '0;
      bias_en <= 1'b0;
      fast    <= 1'b0;
      if_en   <= 1'b0;
      ready   <= 1'b0;
    end else begin
      unique case (state)
        SLEEP: begin
          if (en_sync) begin
            state   <= WAKE;
            count   <= '0;
            bias_en <= 1'b1;
            fast    <= 1'b1;
          end
        end

        // A fall of en during wake skips the rest of it and starts the
        // sleep order at once.
        WAKE: begin
          if (!en_sync) begin
            state <= TAIL;
            count <= '0;
            if_en <= 1'b0;
          end else begin
            count <= count + 1'b1;
            if (count == FastCycles - 1) fast <= 1'b0;
            if (count == BiasCycles - 1) if_en <= 1'b1;
            if (count == BiasCycles + ReadyCycles - 1) begin
              state <= ACTIVE;
              ready <= 1'b1;
            end
          end
        end

        ACTIVE: begin
          if (!en_sync) begin
            state <= TAIL;
            count <= '0;
            if_en <= 1'b0;
            ready <= 1'b0;
          end
        end

        // en is ignored in the tail, so a new rise waits in en_sync and
        // starts a fresh wake from SLEEP once the bias has been cut.
        TAIL: begin
          if (count == TailCycles - 1) begin
            state   <= SLEEP;
            bias_en <= 1'b0;
            fast    <= 1'b0;
          end else begin
            count <= count + 1'b1;
          end
        end

        default: state <= SLEEP;
      endcase
    end
  end

endmodule
