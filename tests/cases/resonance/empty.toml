# a leads file without any lead pair
