[limits]
ir_drop_pct = 4

[limits]
ir_drop_pct = 3
