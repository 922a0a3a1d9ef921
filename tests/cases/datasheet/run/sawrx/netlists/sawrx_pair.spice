* extracted pair
