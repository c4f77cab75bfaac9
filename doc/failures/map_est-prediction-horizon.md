# Estimator predicting one word short

In the first numpy model of the estimator the code for word k + 4 was taken from the phase predicted for word k + 3. At 0.4 % offset the slope estimate then grew without bound and the code rotated, while runs without offset locked. A prediction that misses the loop latency by one word feeds a delayed copy of the slope back into the phase, which the sign innovations can't correct. map_est now predicts exactly PREDICT_STEPS code steps ahead of the word whose samples it folded in, and the model applies that phase at exactly that step.
