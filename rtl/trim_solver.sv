// Trim code solver of the production tester, sequential and exact.
module trim_solver (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,           // pulse: latch the four inputs and solve
  input  logic [15:0] v_low,           // VOUT at code 8, LSB 100 uV
  input  logic [15:0] v_mid,           // VOUT at code 16
  input  logic [15:0] v_high,          // VOUT at code 24
  input  logic [15:0] target,          // 25000 for 2.500 V
  output logic        busy,
  output logic        done,            // high from the end of a solve until the next start
  output logic        error,           // valid with done
  output logic [4:0]  code,
  output logic [4:0]  neighbour,
  output logic        neighbour_valid);

  // The ratio solve reduces to exact integers. With D(x) = 25 x - 8 v_mid, N = (target - v_mid) D(v_low) D(v_high)
  // and Dn = 17 v_mid D(target) (v_high - v_low), G = floor((32 N + 33 Dn) / Dn) gives the code as G / 2, clamped
  // to 0..31, and the neighbour lies upward when G is odd. No sum exceeds 2^63 for 16-bit inputs.
  localparam int WIDTH = 64;

  typedef enum logic [2:0] {IDLE, CHECK_LOW, CHECK_TARGET, LOAD_HIGH, MULTIPLY, DIVIDE} state_t;

  state_t             state;
  logic [15:0]        low_q, mid_q, high_q, target_q;
  logic [WIDTH-1:0]   acc;        // product, then remainder
  logic [WIDTH-1:0]   mcand;      // multiplicand, then divisor
  logic [WIDTH-1:0]   hold;       // 32 N
  logic [21:0]        mplier;     // multiplier, two's complement in the offset product
  logic [2:0]         product;
  logic [4:0]         count;
  logic [6:0]         quotient;   // G, its top bit meaning a code past 31

  // DIVIDER TERMS
  // One D(x) unit serves the three readings in turn.
  logic [15:0] term_input;
  logic [21:0] term;
  logic        term_positive, ordered;
  logic [16:0] offset;            // target - v_mid, two's complement
  logic [15:0] span;

  always_comb begin
    case (state)
      CHECK_LOW: term_input = low_q;
      LOAD_HIGH: term_input = high_q;
      default:   term_input = target_q;
    endcase
  end

  assign term          = {2'b0, term_input, 4'b0} + {3'b0, term_input, 3'b0} + {6'b0, term_input}
                         - {3'b0, mid_q, 3'b0};
  assign term_positive = !term[21] && term != '0;
  assign ordered       = (low_q < mid_q) && (mid_q < high_q);
  assign offset        = {1'b0, target_q} - {1'b0, mid_q};
  assign span          = high_q - low_q;

  // SHARED ADDER
  logic             subtract, take, fits;
  logic [WIDTH-1:0] sum, acc_step;
  logic [WIDTH:0]   sum_carry;

  // The offset's sign bit weighs -2^21, so the last step of that product subtracts.
  assign subtract  = (state == DIVIDE) || (product == 3'd1 && count == 5'd0);
  // The subtract's carry-in rides below the LSB, so synthesis builds one adder and no incrementer.
  assign sum_carry = {acc, 1'b1} + {subtract ? ~mcand : mcand, subtract};
  assign sum       = sum_carry[WIDTH:1];
  assign fits      = !sum[WIDTH-1];
  assign take      = (state == DIVIDE) ? fits : mplier[0];
  assign acc_step  = take ? sum : acc;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      low_q           <= '0;
      mid_q           <= '0;
      high_q          <= '0;
      target_q        <= '0;
      acc             <= '0;
      mcand           <= '0;
      hold            <= '0;
      mplier          <= '0;
      product         <= '0;
      count           <= '0;
      quotient        <= '0;
      busy            <= 1'b0;
      done            <= 1'b0;
      error           <= 1'b0;
      code            <= '0;
      neighbour       <= '0;
      neighbour_valid <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            low_q           <= v_low;
            mid_q           <= v_mid;
            high_q          <= v_high;
            target_q        <= target;
            busy            <= 1'b1;
            done            <= 1'b0;
            error           <= 1'b0;
            code            <= '0;
            neighbour       <= '0;
            neighbour_valid <= 1'b0;
            state           <= CHECK_LOW;
          end
        end

        // A zero input fails one of these too, as in the Python solve.
        CHECK_LOW: begin
          mcand <= WIDTH'(term);
          state <= CHECK_TARGET;
          if (!ordered || !term_positive) begin
            busy  <= 1'b0;
            done  <= 1'b1;
            error <= 1'b1;
            state <= IDLE;
          end
        end

        CHECK_TARGET: begin
          state <= LOAD_HIGH;
          if (!term_positive) begin
            busy  <= 1'b0;
            done  <= 1'b1;
            error <= 1'b1;
            state <= IDLE;
          end
        end

        LOAD_HIGH: begin
          acc     <= '0;
          mplier  <= term;
          product <= 3'd0;
          count   <= 5'd20;
          state   <= MULTIPLY;
        end

        // Products in turn: D(low) D(high), times 32 (target - v_mid), then v_mid (v_high - v_low) times 17 and
        // D(target), and last Dn times 33 on top of 32 N, which leaves Dn << 6 as the first divisor.
        MULTIPLY: begin
          acc    <= acc_step;
          mcand  <= mcand << 1;
          mplier <= mplier >> 1;
          count  <= count - 5'd1;
          if (count == 5'd0) begin
            acc     <= '0;
            mcand   <= acc_step;
            product <= product + 3'd1;
            case (product)
              3'd0: begin
                mplier <= {offset, 5'b0};
                count  <= 5'd21;
              end
              3'd1: begin
                hold   <= acc_step;
                mcand  <= WIDTH'(span);
                mplier <= 22'(mid_q);
                count  <= 5'd15;
              end
              3'd2: begin
                mplier <= 22'd17;
                count  <= 5'd4;
              end
              3'd3: begin
                mplier <= term;
                count  <= 5'd20;
              end
              3'd4: begin
                acc    <= hold;
                mplier <= 22'd33;
                count  <= 5'd5;
              end
              default: begin
                acc      <= acc_step;
                mcand    <= mcand << 1;
                quotient <= '0;
                count    <= 5'd6;
                state    <= DIVIDE;
                // 32 N + 33 Dn below zero: the code is 0 and lies past the bottom end
                if (acc_step[WIDTH-1]) begin
                  busy  <= 1'b0;
                  done  <= 1'b1;
                  state <= IDLE;
                end
              end
            endcase
          end
        end

        DIVIDE: begin
          acc      <= acc_step;
          mcand    <= mcand >> 1;
          quotient <= {quotient[5:0], fits};
          count    <= count - 5'd1;
          if (count == 5'd0) begin
            busy  <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
            if (quotient[5]) begin
              code <= 5'd31;
            end else begin
              code <= quotient[4:0];
              if (fits && quotient[4:0] != 5'd31) begin
                neighbour       <= quotient[4:0] + 5'd1;
                neighbour_valid <= 1'b1;
              end else if (!fits && quotient[4:0] != 5'd0) begin
                neighbour       <= quotient[4:0] - 5'd1;
                neighbour_valid <= 1'b1;
              end
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
