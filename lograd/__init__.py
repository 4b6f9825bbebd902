"""Lograd measurement and model code"""
