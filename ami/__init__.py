"""IBIS-AMI export"""
