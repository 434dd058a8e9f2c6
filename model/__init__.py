"""Real-number model of the receiver: its parameters and its runner."""
