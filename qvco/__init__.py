"""thuja-qvco measurements"""
