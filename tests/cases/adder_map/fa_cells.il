# ==========================================================================
# fa_cells.il
# $fa cells with constant inputs for the adder map
# ==========================================================================

# Yosys's Verilog frontend makes an instance of \$fa a user module, so
# the cells are written in RTLIL. Every case has ports a, b, c, x and y
# of the cell's width, and an input bit held constant is left unread.

# ------------------------------------------------------------------
# One constant zero
# ------------------------------------------------------------------
module \fa_zero_a
  wire width 1 input 1 \a
  wire width 1 input 2 \b
  wire width 1 input 3 \c
  wire width 1 output 4 \x
  wire width 1 output 5 \y
  cell $fa \adder
    parameter \WIDTH 1
    connect \A 1'0
    connect \B \b
    connect \C \c
    connect \X \x
    connect \Y \y
  end
end

module \fa_zero_b
  wire width 1 input 1 \a
  wire width 1 input 2 \b
  wire width 1 input 3 \c
  wire width 1 output 4 \x
  wire width 1 output 5 \y
  cell $fa \adder
    parameter \WIDTH 1
    connect \A \a
    connect \B 1'0
    connect \C \c
    connect \X \x
    connect \Y \y
  end
end

module \fa_zero_c
  wire width 1 input 1 \a
  wire width 1 input 2 \b
  wire width 1 input 3 \c
  wire width 1 output 4 \x
  wire width 1 output 5 \y
  cell $fa \adder
    parameter \WIDTH 1
    connect \A \a
    connect \B \b
    connect \C 1'0
    connect \X \x
    connect \Y \y
  end
end

# ------------------------------------------------------------------
# Multi-bit cells
# ------------------------------------------------------------------
# Bit 1 of B is zero.
module \fa_wide_zero_b
  wire width 3 input 1 \a
  wire width 3 input 2 \b
  wire width 3 input 3 \c
  wire width 3 output 4 \x
  wire width 3 output 5 \y
  cell $fa \adder
    parameter \WIDTH 3
    connect \A \a
    connect \B { \b [2] 1'0 \b [0] }
    connect \C \c
    connect \X \x
    connect \Y \y
  end
end

# Bit 0 of C and bit 2 of A are zero.
module \fa_wide_zero_mixed
  wire width 3 input 1 \a
  wire width 3 input 2 \b
  wire width 3 input 3 \c
  wire width 3 output 4 \x
  wire width 3 output 5 \y
  cell $fa \adder
    parameter \WIDTH 3
    connect \A { 1'0 \a [1:0] }
    connect \B \b
    connect \C { \c [2:1] 1'0 }
    connect \X \x
    connect \Y \y
  end
end

# ------------------------------------------------------------------
# Other constants
# ------------------------------------------------------------------
module \fa_one_c
  wire width 1 input 1 \a
  wire width 1 input 2 \b
  wire width 1 input 3 \c
  wire width 1 output 4 \x
  wire width 1 output 5 \y
  cell $fa \adder
    parameter \WIDTH 1
    connect \A \a
    connect \B \b
    connect \C 1'1
    connect \X \x
    connect \Y \y
  end
end

module \fa_zero_a_b
  wire width 1 input 1 \a
  wire width 1 input 2 \b
  wire width 1 input 3 \c
  wire width 1 output 4 \x
  wire width 1 output 5 \y
  cell $fa \adder
    parameter \WIDTH 1
    connect \A 1'0
    connect \B 1'0
    connect \C \c
    connect \X \x
    connect \Y \y
  end
end

module \fa_one_a_zero_c
  wire width 1 input 1 \a
  wire width 1 input 2 \b
  wire width 1 input 3 \c
  wire width 1 output 4 \x
  wire width 1 output 5 \y
  cell $fa \adder
    parameter \WIDTH 1
    connect \A 1'1
    connect \B \b
    connect \C 1'0
    connect \X \x
    connect \Y \y
  end
end

module \fa_constant
  wire width 1 input 1 \a
  wire width 1 input 2 \b
  wire width 1 input 3 \c
  wire width 1 output 4 \x
  wire width 1 output 5 \y
  cell $fa \adder
    parameter \WIDTH 1
    connect \A 1'1
    connect \B 1'1
    connect \C 1'0
    connect \X \x
    connect \Y \y
  end
end
