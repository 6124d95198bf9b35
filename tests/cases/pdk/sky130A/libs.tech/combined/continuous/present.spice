* Stand-in model file for tests.
