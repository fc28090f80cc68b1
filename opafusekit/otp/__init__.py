"""Blocks of the otp64 trim store."""
