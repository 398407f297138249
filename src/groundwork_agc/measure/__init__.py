"""Bench post-processing"""
