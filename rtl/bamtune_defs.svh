// bamtune_defs.svh: arithmetic helpers shared by the logic blocks, included inside a module body.
//
// A loop gain is held as at most three signed powers of two (design review O5), so that every
// product in the filter is a sum of shifted copies. One term is 6 bits {en, neg, sh[3:0]};
// a coefficient is three terms, term i at bits [6*i +: 6]. Its value is sum(+-2^sh) over enabled terms.

// x * coefficient, for a signed operand of up to 24 bits; callers keep only the bits they need.
function automatic signed [31:0] csd_mul(input signed [31:0] x, input [17:0] k);
  integer i;
  reg signed [31:0] acc;
  reg [5:0] t;
  begin
    acc = 32'sd0;
    for (i = 0; i < 3; i = i + 1) begin
      t = k[6*i +: 6];
      if (t[5]) acc = t[4] ? acc - (x <<< t[3:0]) : acc + (x <<< t[3:0]);
    end
    csd_mul = acc;
  end
endfunction

// Coefficient shifted up by s (gear: alpha x2 is s = 1, beta x4 is s = 2).
function automatic [17:0] csd_shift(input [17:0] k, input [1:0] s);
  integer i;
  reg [17:0] r;
  begin
    r = k;
    for (i = 0; i < 3; i = i + 1)
      if (k[6*i+5]) r[6*i +: 4] = k[6*i +: 4] + {2'b00, s};
    csd_shift = r;
  end
endfunction

// Canonical signed-digit terms of a constant 0..255 (at most three kept, most significant first).
function automatic [17:0] csd_terms(input integer c);
  integer x, pos, n, dig;
  reg [17:0] r;
  reg [47:0] tv;                    // up to eight digits, 6 bits each, least significant first
  begin
    x = c; n = 0; r = 18'd0; tv = 48'd0;
    for (pos = 0; pos < 10; pos = pos + 1) begin
      if (x % 2 != 0) begin
        dig = 2 - (x % 4);            // +1 when x = 1 mod 4, -1 when x = 3 mod 4
        if (n < 8) tv[6*n +: 6] = {1'b1, (dig < 0), pos[3:0]};
        n = n + 1;
        x = (x - dig) / 2;
      end else begin
        x = x / 2;
      end
    end
    // keep the three most significant digits
    for (pos = 0; pos < 3; pos = pos + 1)
      if (n - 1 - pos >= 0 && n - 1 - pos < 8) r[6*pos +: 6] = tv[6*(n - 1 - pos) +: 6];
    csd_terms = r;
  end
endfunction

// Number of non-zero canonical signed digits of c.
function automatic integer csd_weight(input integer c);
  integer x, n, dig;
  begin
    x = c; n = 0;
    while (x != 0) begin
      if (x % 2 != 0) begin
        dig = 2 - (x % 4);
        n = n + 1;
        x = (x - dig) / 2;
      end else begin
        x = x / 2;
      end
    end
    csd_weight = n;
  end
endfunction

// Nearest value to v (0..127) with at most three signed digits, as terms. The loop runs over
// constants, so it synthesises to a small 7-input table.
function automatic [17:0] csd3_near(input [6:0] v);
  integer c, err, best;
  reg [17:0] r;
  begin
    best = 1000; r = 18'd0;
    for (c = 0; c < 128; c = c + 1) begin
      if (csd_weight(c) <= 3) begin
        err = (c > v) ? c - v : v - c;
        if (err < best) begin best = err; r = csd_terms(c); end
      end
    end
    csd3_near = r;
  end
endfunction

// Value of a coefficient (for reading back and for benches).
function automatic integer csd_value(input [17:0] k);
  integer i, v;
  begin
    v = 0;
    for (i = 0; i < 3; i = i + 1)
      if (k[6*i+5]) v = k[6*i+4] ? v - (1 << k[6*i +: 4]) : v + (1 << k[6*i +: 4]);
    csd_value = v;
  end
endfunction

// Normalised to a 10-bit mantissa: {msb index[7:0], mantissa[9:0]}; x stands for mantissa * 2^(msb - 9).
function automatic [17:0] norm10(input [63:0] x);
  integer i;
  reg [7:0] e;
  reg [63:0] y;
  begin
    e = 8'd0;
    for (i = 0; i < 64; i = i + 1) if (x[i]) e = i[7:0];
    y = (e >= 9) ? (x >> (e - 9)) : (x << (9 - e));
    norm10 = {e, y[9:0]};
  end
endfunction
