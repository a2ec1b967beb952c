"""Lirem Class-E output stage model"""
