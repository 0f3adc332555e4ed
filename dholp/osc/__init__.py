"""Analysis of the three-OTRA quadrature oscillator."""
