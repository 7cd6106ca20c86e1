"""Azorx receiver: stimulus and measurement code for the lane's benches."""
