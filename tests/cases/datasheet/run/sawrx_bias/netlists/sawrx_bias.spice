* extracted bias
