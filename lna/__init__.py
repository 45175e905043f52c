"""Measurement code for the UWB LNA testbenches and the behavioural model."""
