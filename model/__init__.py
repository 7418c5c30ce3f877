"""maktrip error model"""
