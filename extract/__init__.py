"""Waveform extraction for the stage testbenches"""
