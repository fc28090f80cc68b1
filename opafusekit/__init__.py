"""laygo2 layout primitives for IHP SG13G2 and the otp64 eFuse trim store."""
