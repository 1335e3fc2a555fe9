"""Minrect layout primitives"""
