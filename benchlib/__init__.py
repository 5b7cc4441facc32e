"""Bench library"""
