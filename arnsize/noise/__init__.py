"""Sampled-noise model of the auto-zero stabilized buffer"""
