"""Multiply-accumulate block."""
