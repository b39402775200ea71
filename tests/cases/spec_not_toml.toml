# ============================================================================
# spec_not_toml.toml : garbled filter specification, must be refused
# ============================================================================
[response
order = 3
