"""Primitive generators."""
