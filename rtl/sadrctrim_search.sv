// Trim code search

module sadrctrim_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        code_force,
  input  logic [3:0]  code_set,
  input  logic [21:0] cost,
  input  logic        cost_strobe,
  input  logic        mac_busy,
  input  logic        mac_negative,
  output logic        mac_start,
  output logic        mac_clear,
  output logic        mac_subtract,
  output logic [44:0] mac_operand,
  output logic [22:0] mac_multiplier,
  output logic        record_start,
  output logic [3:0]  code,
  output logic        cal,
  output logic        cal_done
);

  // A rise is cost > 1.15 * (older + newer) / 2, tested as 23 * (older + newer) - 40 * cost < 0.
  typedef enum logic [2:0] {FORCED, START, MEASURE, ISSUE, WAIT, DECIDE, CHOSEN} state_t;
  typedef enum logic [1:0] {LEAST, OLDER, NEWER, FIRST} source_t;

  state_t      state;
  logic [3:0]  step;
  logic [3:0]  search_code;
  logic [3:0]  least_code;
  logic        second;
  logic [21:0] least;
  logic [21:0] older;
  logic [21:0] newer;
  logic [21:0] first;
  logic [21:0] source;
  logic        use_cost;
  source_t     register_select;
  logic [5:0]  factor;
  logic        negate;
  logic        zero;
  logic        group_end;

  assign code = code_force ? code_set : search_code;
  assign cal = !code_force && (state != CHOSEN) && (state != FORCED);
  assign cal_done = !code_force && (state == CHOSEN);

  // steps: 0-1 least = least - cost, 2-4 rise test, 5-6 cost - first
  always_comb begin
    use_cost = 1'b0;
    register_select = LEAST;
    factor = 6'd1;
    negate = 1'b0;
    zero = 1'b0;
    group_end = 1'b0;
    case (step)
      4'd0: zero = 1'b1;
      4'd1: begin use_cost = 1'b1; negate = 1'b1; group_end = 1'b1; end
      4'd2: begin register_select = OLDER; factor = 6'd23; zero = 1'b1; end
      4'd3: begin register_select = NEWER; factor = 6'd23; end
      4'd4: begin use_cost = 1'b1; factor = 6'd40; negate = 1'b1; group_end = 1'b1; end
      4'd5: begin use_cost = 1'b1; zero = 1'b1; end
      default: begin register_select = FIRST; negate = 1'b1; group_end = 1'b1; end
    endcase
  end

  always_comb begin
    case (register_select)
      LEAST: source = least;
      OLDER: source = older;
      NEWER: source = newer;
      default: source = first;
    endcase
  end

  assign mac_start = (state == ISSUE);
  assign mac_clear = mac_start && zero;
  assign mac_subtract = mac_start && negate;
  assign mac_operand = mac_start ? 45'(use_cost ? cost : source) : '0;
  assign mac_multiplier = mac_start ? 23'(factor) : '0;
  assign record_start = (state == START);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= START;
      step <= '0;
      search_code <= 4'd15;
      least_code <= 4'd15;
      second <= 1'b0;
      least <= '0;
      older <= '0;
      newer <= '0;
      first <= '0;
    end else if (code_force) begin
      state <= FORCED;
      search_code <= code_set;
    end else begin
      case (state)
        FORCED: begin
          state <= START;
          search_code <= 4'd15;
          second <= 1'b0;
        end
        START: state <= MEASURE;
        MEASURE: if (cost_strobe) begin
          if (search_code == 4'd15) begin
            // top code: two records, both accepted
            if (!second) begin
              least <= cost;
              least_code <= 4'd15;
              older <= cost;
              second <= 1'b1;
              state <= START;
            end else begin
              newer <= cost;
              second <= 1'b0;
              search_code <= 4'd14;
              state <= START;
            end
          end else begin
            step <= second ? 4'd2 : 4'd0;
            state <= ISSUE;
          end
        end
        ISSUE: state <= WAIT;
        WAIT: if (!mac_busy) begin
          if (group_end) begin
            state <= DECIDE;
          end else begin
            step <= step + 4'd1;
            state <= ISSUE;
          end
        end
        DECIDE: begin
          state <= ISSUE;
          step <= step + 4'd1;
          case (step)
            4'd1: if (!mac_negative) begin
              least <= cost;
              least_code <= search_code;
            end
            4'd4: begin
              if (mac_negative && second) begin
                search_code <= (search_code >= 4'd14) ? 4'd15 : search_code + 4'd2;
                state <= CHOSEN;
              end else if (mac_negative) begin
                first <= cost;
                second <= 1'b1;
                state <= START;
              end else if (!second) begin
                older <= newer;
                newer <= cost;
                if (search_code == 4'd0) begin
                  search_code <= least_code;
                  state <= CHOSEN;
                end else begin
                  search_code <= search_code - 4'd1;
                  state <= START;
                end
              end
            end
            default: begin
              older <= newer;
              newer <= mac_negative ? cost : first;
              second <= 1'b0;
              if (search_code == 4'd0) begin
                search_code <= least_code;
                state <= CHOSEN;
              end else begin
                search_code <= search_code - 4'd1;
                state <= START;
              end
            end
          endcase
        end
        default: ;
      endcase
    end
  end

endmodule
